"""The co-simulation shell in Icarus alone: every settled output change of the control leaves,
in order, and batches of output changes leave at least SPACING apart."""
import re
import subprocess

import pytest

from conftest import ROOT

SPACING = 0.31  # ns, rtl/akipipe_ctrl_cosim.sv
LINE = re.compile(r"(ref|out) (\d+\.\d{3}) ([0-9a-f]{10})$")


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
    """The last value of each stream in each time step, as (time, value) lists."""
    streams = {"ref": {}, "out": {}}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line from the test bench: {line!r}")
        streams[match[1]][float(match[2])] = match[3]
    return tuple(changes(sorted(streams[name].items())) for name in ("ref", "out"))


def changes(steps):
    """Time steps whose settled value differs from the step before."""
    kept = []
    for time, value in steps:
        if not kept or kept[-1][1] != value:
            kept.append((time, value))
    return kept


@pytest.mark.parametrize("seed", [7, 8])
def test_every_change_leaves_in_order_and_spaced(tmp_path, seed):
    ref, out = run_bench(tmp_path, seed, 20000)
    assert len(ref) > 1000
    assert [value for _, value in out] == [value for _, value in ref]
    delays = [t_out - t_ref for (t_ref, _), (t_out, _) in zip(ref, out)]
    assert min(delays) >= 0.0
    assert max(delays) <= 3 * SPACING
    assert 0 < sum(delay > 0 for delay in delays) < len(delays) / 4
    gaps = [b[0] - a[0] for a, b in zip(out, out[1:])]
    assert min(gaps) >= SPACING - 0.0005


def test_settled_keeps_the_last_value_of_a_time_step():
    text = "ref 1.000 0000000001\nref 1.000 0000000002\nout 1.310 0000000002\n"
    assert settled(text) == ([(1.0, "0000000002")], [(1.31, "0000000002")])


def test_settled_fails_on_a_garbled_line():
    with pytest.raises(ValueError, match="unparsed"):
        settled("ref 1.000 0000000001\nref 1.0 zz\n")
