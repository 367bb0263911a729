import numpy as np
import pytest

import kit
import measure
import review

VDD = 1.2


def decisions(threshold, edges=40, span=0.012):
    """RDY pulses every 8 ns on a ramp from -span to +span; OUTP high above threshold."""
    time = np.arange(0, edges * 8e-9 + 8e-9, 0.05e-9)
    diff = -span + 2 * span * time / time[-1]
    rdy = np.where((time % 8e-9) > 5e-9, VDD, 0.0)
    ready_diff = np.interp(np.floor(time / 8e-9) * 8e-9 + 5e-9, time, diff)
    outp = np.where(ready_diff > threshold, VDD, 0.0)
    return {"time": time, "diff": diff, "outp": outp, "rdy": rdy}


@pytest.mark.parametrize("threshold", [2.1e-3, -3.3e-3])
def test_threshold_found_within_one_step(threshold):
    found, turns = review.decision_threshold(decisions(threshold), VDD)
    assert found == pytest.approx(threshold, abs=0.7e-3)
    assert turns == 1


def test_output_that_never_turns_fails():
    with pytest.raises(review.ReviewError):
        review.decision_threshold(decisions(0.02), VDD)


def test_inverted_output_fails():
    columns = decisions(1e-3)
    columns["outp"] = VDD - columns["outp"]
    with pytest.raises(review.ReviewError):
        review.decision_threshold(columns, VDD)


def test_spread_known_answer_and_worst_in_both_orders():
    values = [1.0, -3.0, 2.0]
    for order in (values, values[::-1]):
        figures = review.spread([{"offset_mv": value} for value in order])
        assert figures["mean_mv"] == pytest.approx(0.0)
        assert figures["sigma_mv"] == pytest.approx(np.std(values, ddof=1))
        assert figures["worst_mv"] == -3.0


def test_log_values_missing_or_twice_fails():
    assert review.log_values("vbn_droop_mv = -0.25\n", ["vbn_droop_mv"]) == {"vbn_droop_mv": -0.25}
    for log in ("", "vbn_droop_mv = 1\nvbn_droop_mv = 2\n"):
        with pytest.raises(review.ReviewError):
            review.log_values(log, ["vbn_droop_mv"])


def test_crossed_corner_header():
    header = kit.header("fast_hot_low")
    assert "mos_ff" in header and "res_bcs" in header and "cap_bcs" in header
    assert ".temp 85" in header and "vdd=1.08" in header
    header = kit.header("slow_fast_passives")
    assert "mos_ss" in header and "res_bcs" in header and "vdd=1.08" in header


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        kit.header("nokit_corner")


def test_crossed_figures_without_data_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        review.cmfb_figures(tmp_path, "", VDD)
    with pytest.raises(measure.MeasureError):
        review.residue_figures(tmp_path, "", VDD)


def test_last_step_moves_only_bit_zero_to_go():
    deck = review.last_step_deck(9)
    go = next(line for line in deck.splitlines() if line.startswith("Vgo "))
    start = go.split("pulse(0 {vdd} ")[1].split()[0]
    assert f"Vup1_0 UP1_0 0 pulse(0 {{vdd}} {start} " in deck
    assert "Vdn1_0 DN1_0 0 0" in deck
    assert f"Vup1_3 UP1_3 0 pulse(0 {{vdd}} {start} " not in deck


def test_last_step_without_go_fails():
    with pytest.raises(review.ReviewError):
        review.bit_zero_with_go("* deck\nVup1_0 UP1_0 0 pulse(0 {vdd} 32.0n 100p 100p 1n 37.0n)\n")


def test_last_step_difference_known_answer_both_orders():
    low = (("slow", -40, 8), {"value_-50mv": -0.40, "value_+50mv": 0.40})
    high = (("slow", -40, 9), {"value_-50mv": -0.40 + review.STAGE_TWO_LSB / 2,
                               "value_+50mv": 0.40 - review.STAGE_TWO_LSB / 4})
    for results in ([low, high], [high, low]):
        summary = review.last_step_difference(results)
        assert summary["slow_-40_difference_lsb"] == pytest.approx(0.5)


def test_last_step_unpaired_fails():
    lone = (("typical", 27, 8), {"value_+0mv": 0.0})
    other = (("typical", 27, 9), {"value_+50mv": 0.4})
    for results in ([lone], [lone, other]):
        with pytest.raises(review.ReviewError):
            review.last_step_difference(results)


def test_trim_nodes_found_and_rails_kept_out():
    netlist = ("XCD1 TIMED1 VSS cap_cmim w=1u l=1u m=36\n"
               "XCT1_0 TIMED1 HALF1_0 cap_cmim w=1u l=1u\n"
               "XCT1_0S HALF1_0 VDD cap_cmim w=1u l=1u\n"
               "XCT2_2 PLATE2_2 TIMED2 cap_cmim w=1u l=1u m=2\n"
               "XMST DRAIN TIMED1 VSS VSS sg13_lv_nmos w=1u l=1u\n")
    assert review.trim_nodes(netlist) == ["HALF1_0", "PLATE2_2"]


def test_no_trim_plates_fails():
    with pytest.raises(review.ReviewError):
        review.trim_nodes("XCD1 TIMED1 VSS cap_cmim w=1u l=1u\n")


def test_trim_rails_figures_pick_the_extremes(tmp_path, monkeypatch):
    monkeypatch.setattr(review, "trim_nodes", lambda netlist: ["A", "B"])
    log = ("a_minimum = -0.05\na_maximum = 1.25\n"
           "b_minimum = 0.01\nb_maximum = 1.31\n")
    figures = review.trim_rails_figures(tmp_path, log, VDD)
    assert figures["lowest_v"] == pytest.approx(-0.05)
    assert figures["highest_above_vdd_v"] == pytest.approx(0.11)
    with pytest.raises(review.ReviewError):
        review.trim_rails_figures(tmp_path, "a_minimum = -0.05\n", VDD)


def sine_rows(delay, offset_codes=0):
    """Ideal codes of a near-Nyquist sine read delay after each 62.5 ns edge."""
    time = np.arange(0, 700e-9, 10e-12)
    vin = 0.95 * np.sin(2 * np.pi * 7.75e6 * time)
    edges = 10e-9 + 62.5e-9 * np.arange(10)
    rows = []
    for edge in edges:
        level = np.interp(edge + delay, time, vin)
        code = int(np.floor((level + 1.0) / (2.0 / 1024))) + offset_codes
        rows.append((edge, float(np.interp(edge, time, vin)), edge + 50e-9, code))
    return rows, time, vin


@pytest.mark.parametrize("lag", [120e-12, -210e-12])
def test_tracking_finds_the_aperture_delay(lag):
    rows, time, vin = sine_rows(lag)
    error, delay = review.tracking_error(rows, time=time, vin=vin)
    assert delay == pytest.approx(lag, abs=15e-12)
    assert error <= 0.6
    at_edge = max(review.measure.code_error_lsb(level, code) for _, level, _, code in rows)
    assert at_edge > 2


def test_tracking_error_shows_a_code_offset():
    rows, time, vin = sine_rows(0.0, offset_codes=3)
    error, _ = review.tracking_error(rows, time=time, vin=vin)
    assert error == pytest.approx(3.5, abs=0.6)


def test_tracking_without_codes_fails():
    with pytest.raises(review.ReviewError):
        review.tracking_error([], time=np.arange(3.0), vin=np.zeros(3))


def project(tmp_path, drawn=True):
    (tmp_path / "spice").mkdir()
    for cell in review.CELLS:
        (tmp_path / "spice" / f"{cell}.spice").write_text(f"* {cell}\n")
    if drawn:
        (tmp_path / "build" / "extracted").mkdir(parents=True)
        for cell in kit.DRAWN:
            (tmp_path / "build" / "extracted" / f"{cell}.reduced.spice").write_text("* reduced\n")
    return tmp_path


def test_review_decks_simulate_the_channels_netlists(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ROOT", project(tmp_path))
    deck = review.localise("* deck\n.end\n", "typical", 27)
    for cell in review.CELLS:
        if cell in kit.DRAWN:
            assert f".include {tmp_path}/build/extracted/{cell}.reduced.spice\n" in deck
        else:
            assert f".include {tmp_path}/spice/{cell}.spice\n" in deck
    assert "/spice/residue_amp.spice" not in deck and "/spice/window_gen.spice" not in deck


def test_schematic_review_decks_simulate_every_schematic(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ROOT", project(tmp_path))
    deck = review.localise("* deck\n.end\n", "typical", 27, schematic=True)
    assert "reduced" not in deck
    for cell in review.CELLS:
        assert f".include {review.ROOT}/spice/{cell}.spice\n" in deck


def test_review_deck_without_the_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ROOT", project(tmp_path, drawn=False))
    with pytest.raises(review.ReviewError, match="run make layout"):
        review.localise("* deck\n.end\n", "typical", 27)
