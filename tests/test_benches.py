import pathlib
import re
import tomllib

import numpy as np
import pytest

import make_benches
import measure

VDD = 1.2


# residue decks

def test_residue_deck_holds_seven_integrations():
    cycles = make_benches.residue_cycles()
    residues = [res for res, _ in cycles]
    assert len(cycles) + 1 <= 7
    assert min(residues) == pytest.approx(-0.0625)
    assert max(residues) == pytest.approx(0.0625)
    assert len([res for res in residues if abs(res) < 0.0625 - 1e-9]) >= 3
    deck = make_benches.residue_deck()
    stop = float(re.search(r"(?m)^tran 200p (\S+)n", deck).group(1))
    period = make_benches.RESIDUE_PERIOD_NS
    assert stop == pytest.approx(make_benches.RESIDUE_START_NS + period * 7)


def test_common_mode_deck_is_no_longer():
    assert len(make_benches.common_mode_cycles()) + 1 <= 5


def deck_columns(cycles, gains, bows=None, step=0.1e-9, scale=0.42):
    """Stage-two output as the residue deck makes it: the warm-up cycle first and unread."""
    period = make_benches.RESIDUE_PERIOD_NS * 1e-9
    start = make_benches.RESIDUE_START_NS * 1e-9
    read_at = make_benches.RESIDUE_READ_NS * 1e-9
    cycles = [cycles[0]] + list(cycles)
    gains = [gains[0]] + list(gains)
    bows = [0.0] + ([0.0] * (len(cycles) - 1) if bows is None else list(bows))
    time = np.arange(0, start + period * len(cycles), step)
    strobe, output = np.zeros_like(time), np.zeros_like(time)
    residue, common = np.zeros_like(time), np.zeros_like(time)
    for index, ((res, cm), gain, bow) in enumerate(zip(cycles, gains, bows)):
        # each cycle's residue and common mode are set 4 ns after the read of the cycle before
        moved = 0.0 if index == 0 else start + period * (index - 1) + read_at + 4e-9
        residue[time >= moved] = res
        common[time >= moved] = cm
        if index == 0:
            continue
        read = start + period * index + read_at
        value = gain * res + bow
        output[(time >= read - 10e-9) & (time < read + 1e-9)] = -value * scale
        output[(time >= read + 1e-9) & (time < read + 5e-9)] = (-value + 0.5) * scale
        strobe[(time >= read) & (time < read + 3.5e-9)] = VDD
    return {"time": time, "strobe": strobe, "residue": residue, "common": common,
            "output": output}


def write_columns(path, columns, names):
    data = np.column_stack([part for name in names for part in (columns["time"], columns[name])])
    np.savetxt(path, data)


def test_residue_deck_output_known_gain(tmp_path, capsys):
    cycles = make_benches.residue_cycles()
    columns = deck_columns(cycles, [8.1] * len(cycles))
    write_columns(tmp_path / "residue.txt", columns, ["strobe", "residue", "common", "output"])
    assert measure.main(["residue", str(tmp_path / "residue.txt"), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert out.count("* residue") == len(cycles)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert float(figures["gain"]) == pytest.approx(8.1, rel=1e-6)
    assert float(figures["deviation_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["stage_two_step_mv"]) == pytest.approx(210.0, rel=1e-6)


@pytest.mark.parametrize("inner", [1, 4])
def test_residue_deck_deviation_from_inner_points(inner):
    cycles = make_benches.residue_cycles()
    bows = [0.0] * len(cycles)
    bows[inner] = 0.007
    bows[5 - inner] = -0.003
    rows = measure.residue_samples(deck_columns(cycles, [8.0] * len(cycles), bows), VDD)
    figures = measure.residue_bench_figures(rows)
    assert figures["gain"] == pytest.approx(8.0, rel=1e-6)
    assert figures["deviation_mv"] == pytest.approx(7.0, rel=1e-6)


def carried(cycles, share):
    """Stage-two error of an integration that keeps share of the residue before it."""
    residues = [res for res, _ in cycles]
    return [share * prev for prev in [residues[0]] + residues[:-1]]


def test_alternating_deck_same_residues_in_alternating_signs():
    cycles = make_benches.alternating_cycles()
    residues = [res for res, _ in cycles]
    assert sorted(residues) == pytest.approx(sorted(res for res, _ in make_benches.residue_cycles()))
    assert residues[0] == pytest.approx(0.0625)
    assert all(a * b < 0 for a, b in zip(residues, residues[1:]))
    assert all(common == 0.5 for _, common in cycles)


@pytest.mark.parametrize("order, gain, deviation_mv", [
    ("alternating", 8.0, 6.25),
    ("ascending", 8.04, 1.0),
])
def test_carried_residue_reads_as_deviation_only_when_alternating(order, gain, deviation_mv):
    cycles = (make_benches.alternating_cycles() if order == "alternating"
              else make_benches.residue_cycles())
    columns = deck_columns(cycles, [8.0] * len(cycles), carried(cycles, 0.05))
    figures = measure.residue_bench_figures(measure.residue_samples(columns, VDD))
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["deviation_mv"] == pytest.approx(deviation_mv, rel=1e-6)


def test_common_mode_deck_output_known_gains(tmp_path, capsys):
    cycles = make_benches.common_mode_cycles()
    gains = [7.6 if common < 0.5 else 8.3 for _, common in cycles]
    columns = deck_columns(cycles, gains)
    write_columns(tmp_path / "residue.txt", columns, ["strobe", "residue", "common", "output"])
    assert measure.main(["residue-cm", str(tmp_path / "residue.txt"), "--vdd", "1.2"]) == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(figures["gain_cm_low"]) == pytest.approx(7.6, rel=1e-6)
    assert float(figures["gain_cm_high"]) == pytest.approx(8.3, rel=1e-6)


def test_residue_deck_output_missing_column_fails(tmp_path, capsys):
    cycles = make_benches.residue_cycles()
    columns = deck_columns(cycles, [8.0] * len(cycles))
    write_columns(tmp_path / "residue.txt", columns, ["strobe", "residue", "output"])
    assert measure.main(["residue", str(tmp_path / "residue.txt"), "--vdd", "1.2"]) == 1
    assert "columns" in capsys.readouterr().err


# convert inputs

def test_convert_inputs_either_side_of_stage_one_thresholds():
    inputs, warm_up = make_benches.convert_inputs()
    values = [value for value, _ in inputs[warm_up:]]
    offset = 3 * make_benches.COMPARATOR_OFFSET_SIGMA + 4e-3
    for threshold in (0.25, -0.5):
        for side in (-1, 1):
            assert any(abs(value - threshold - side * offset) < 1e-9 for value in values)
    assert len(inputs) <= 20


def test_convert_inputs_follow_the_offset_sigma(monkeypatch):
    monkeypatch.setattr(make_benches, "COMPARATOR_OFFSET_SIGMA", 2e-3)
    inputs, _ = make_benches.convert_inputs()
    values = [value for value, _ in inputs]
    assert any(abs(value - 0.26) < 1e-9 for value in values)
    assert not any(abs(value - 0.2684) < 1e-9 for value in values)


# residue_channel deck

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_in_place_post_judges_the_last_repeats():
    config = tomllib.loads((ROOT / "signoff/akipipe.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "residue_channel")
    _, count = make_benches.in_place_inputs()
    assert int(re.search(r"--expect (\d+)", post).group(1)) == count
    assert int(re.search(r"--skip (\d+)", post).group(1)) == count - make_benches.IN_PLACE_JUDGED


def test_in_place_deck_is_the_generators():
    assert (ROOT / "benches/residue_channel.sp").read_text() == make_benches.in_place_deck()
