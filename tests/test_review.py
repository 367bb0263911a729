import numpy as np
import pytest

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
