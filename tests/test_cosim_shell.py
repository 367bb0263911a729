"""The co-simulation shell in Icarus alone: every settled output change of the control leaves,
in order, and batches of output changes leave at least SPACING apart."""
import re
import subprocess

import pytest

from conftest import ROOT

SPACING = 0.31  # ns, rtl/akipipe_ctrl_cosim.sv
LINE = re.compile(r"(ref|out) (\d+\.\d{3}) ([0-9a-fxzXZ]{10})$|(late|input) (\d+\.\d{3})$")


def run_bench(tmp_path, seed, count):
    binary = tmp_path / "tb.vvp"
    sources = [ROOT / "rtl" / "akipipe_ctrl.sv", ROOT / "rtl" / "akipipe_ctrl_cosim.sv",
               ROOT / "tests" / "cases" / "cosim_spacing_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "cosim_spacing_tb",
                    *map(str, sources)], check=True)
    text = subprocess.run(["vvp", "-n", str(binary), f"+seed={seed}", f"+count={count}"],
                          check=True, capture_output=True, text=True).stdout
    return settled(text)


def settled(text):
    """The last value of each stream in each time step, as (time, value) lists, and the times
    of output changes that followed an input at their own time. An input that comes at the
    time of a batch starts a new step at that time, so lines must come in event order."""
    streams, late, inputs = {"ref": {}, "out": {}}, [], {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line from the test bench: {line!r}")
        if match[4] == "late":
            late.append(float(match[5]))
        elif match[4] == "input":
            inputs[float(match[5])] = inputs.get(float(match[5]), 0) + 1
        else:
            time = float(match[2])
            streams[match[1]][time, inputs.get(time, 0)] = match[3]
    return (*([(time, value) for (time, _), value in changes(sorted(streams[name].items()))]
              for name in ("ref", "out")), late)


def changes(steps):
    """Time steps whose settled value differs from the step before."""
    kept = []
    for time, value in steps:
        if not kept or kept[-1][1] != value:
            kept.append((time, value))
    return kept


@pytest.mark.parametrize("seed", [7, 8])
def test_every_change_leaves_in_order_and_spaced(tmp_path, seed):
    ref, out, late = run_bench(tmp_path, seed, 20000)
    assert late == []
    assert len(ref) > 1000
    assert [value for _, value in out] == [value for _, value in ref]
    delays = [t_out - t_ref for (t_ref, _), (t_out, _) in zip(ref, out)]
    assert min(delays) >= 0.0
    assert max(delays) <= 3 * SPACING
    assert 0 < sum(delay > 0 for delay in delays) < len(delays) / 4
    gaps = [b[0] - a[0] for a, b in zip(out, out[1:])]
    assert min(gaps) >= SPACING - 0.0005


def test_settled_keeps_the_last_value_of_a_time_step():
    text = ("ref 1.000 0000000001\nref 1.000 0000000002\nout 1.310 0000000002\ninput 1.310\n"
            "ref 1.310 0000000003\nout 1.620 0000000003\nlate 1.620\n")
    assert settled(text) == ([(1.0, "0000000002"), (1.31, "0000000003")],
                             [(1.31, "0000000002"), (1.62, "0000000003")], [1.62])


def test_settled_fails_on_a_garbled_line():
    with pytest.raises(ValueError, match="unparsed"):
        settled("ref 1.000 0000000001\nref 1.0 zz\n")
