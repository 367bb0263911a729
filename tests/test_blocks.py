import pathlib

import numpy as np
import pytest

import blocks
import mos_tables

CASES = pathlib.Path(__file__).resolve().parent / "cases"
WINDOW = blocks.BENCHES["window"]


def test_window_log_figures():
    values = blocks.figures((CASES / "block_window.log").read_text(), WINDOW)
    assert values["window_ns"] == pytest.approx(9.65193)
    assert values["idiff"] == pytest.approx(18.3756e-6)
    assert values["vx"] - values["vxn"] == pytest.approx(0.210056, abs=1e-6)
    assert values["trip_difference_mv"] < 0


def test_failed_measure_is_an_error():
    with pytest.raises(blocks.BlockError, match="window_ns"):
        blocks.figures((CASES / "block_window_failed.log").read_text(), WINDOW)


def test_empty_log_is_an_error():
    with pytest.raises(blocks.BlockError):
        blocks.figures("", ["gm_amplifier"])


def test_missing_deck_is_an_error():
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.deck_text("nodeck")


def test_seed_goes_below_the_title():
    text = blocks.deck_text("window", seed=7)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".option seed=7"


def test_drift_known_answer_and_sign():
    values = {"cold": 10.2, "room": 10.0, "hot": 9.5}
    drifts = blocks.drift(values, "room")
    assert drifts["room"] == 0
    assert drifts["cold"] == pytest.approx(2.0)
    assert drifts["hot"] == pytest.approx(-5.0)


def test_drift_of_zero_reference_fails():
    with pytest.raises(blocks.BlockError):
        blocks.drift({"room": 0.0, "hot": 1.0}, "room")


@pytest.mark.parametrize("values", [[8.0, 8.2, 7.7], [7.7, 8.2, 8.0]])
def test_spread_in_both_orders(values):
    summary = blocks.spread(values)
    assert summary["low"] == 7.7
    assert summary["high"] == 8.2
    assert summary["mean"] == pytest.approx(23.9 / 3)
    assert summary["sigma"] == pytest.approx(np.std(values, ddof=1))


def test_spread_of_one_sample_fails():
    with pytest.raises(blocks.BlockError):
        blocks.spread([8.0])


def test_gm_at_current_square_law():
    vgs = np.linspace(0.3, 1.2, 451)
    beta, threshold = 2e-4, 0.4
    current = np.where(vgs > threshold, beta / 2 * (vgs - threshold) ** 2, 0.0) + 1e-12 * vgs
    target = 1e-5
    expected = np.sqrt(2 * beta * target)
    assert mos_tables.gm_at_current(vgs, current, target) == pytest.approx(expected, rel=0.01)


def test_gm_at_current_outside_sweep_fails():
    vgs = np.linspace(0.0, 1.0, 11)
    with pytest.raises(mos_tables.kit.KitError):
        mos_tables.gm_at_current(vgs, vgs * 1e-6, 1.0)


def pairing_values(hot_ratio):
    values = {}
    for corner, temp in mos_tables.points():
        amplifier = {name: 10.0 for name, *_ in mos_tables.PAIR_DEVICES}
        values[(corner, temp)] = amplifier
    first_amplifier, first_replica = mos_tables.PAIRINGS[0]
    values[("fast", 85)] = dict(values[("fast", 85)])
    values[("fast", 85)][first_amplifier] = 10.0 * hot_ratio
    return values, first_amplifier, first_replica


@pytest.mark.parametrize("hot_ratio,worst", [(1.04, 4.0), (0.95, -5.0)])
def test_ratio_drift_and_degeneration_rule(hot_ratio, worst):
    values, amplifier, replica = pairing_values(hot_ratio)
    rows = mos_tables.ratio_rows(values)
    summary = mos_tables.ratio_summary(rows)
    first = next(row for row in summary
                 if row["amplifier"] == amplifier and row["replica"] == replica)
    assert (first["drift_max_pct"] if worst > 0 else first["drift_min_pct"]) == pytest.approx(worst)
    assert first["gm_r_half_min"] == pytest.approx(abs(worst) / 0.8 - 1)


def test_ratio_summary_with_missing_point_fails():
    values, _, _ = pairing_values(1.0)
    rows = [row for row in mos_tables.ratio_rows(values)
            if not (row["corner"] == "slow" and row["temp"] == 85)]
    with pytest.raises(mos_tables.kit.KitError):
        mos_tables.ratio_summary(rows)


def test_mismatch_sigma_known_answer():
    rng = np.random.default_rng(3)
    count = 4000
    samples = []
    for _ in range(count):
        sample = {}
        for index in range(len(mos_tables.MISMATCH_DEVICES)):
            sample[f"v(g{index}_0)"] = 0.5 + rng.normal(0, 1e-3)
            sample[f"v(g{index}_1)"] = 0.5 + rng.normal(0, 1e-3)
        for index in range(len(mos_tables.MISMATCH_RESISTORS)):
            sample[f"i(VR{index}_0)"] = 1e-5 * (1 + rng.normal(0, 0.002))
            sample[f"i(VR{index}_1)"] = 1e-5 * (1 + rng.normal(0, 0.002))
        samples.append(sample)
    rows = mos_tables.mismatch_rows(samples)
    devices = [row for row in rows if row["element"] != "rppd"]
    resistors = [row for row in rows if row["element"] == "rppd"]
    assert all(row["sigma_one"] == pytest.approx(1.0, rel=0.06) for row in devices)
    assert all(row["sigma_one"] == pytest.approx(0.2, rel=0.06) for row in resistors)
