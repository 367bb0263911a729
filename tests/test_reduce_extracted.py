import pathlib

import pytest

import reduce_extracted as reduce

CASE = pathlib.Path(__file__).parent / "cases" / "extracted_small.spice"


def reduced(**options):
    return reduce.reduce(CASE.read_text(), **options)


def lines_of(text, start):
    return [line.split() for line in text.splitlines() if line.startswith(start)]


def test_fingers_in_parallel_merge_with_swapped_drain_and_source():
    devices = lines_of(reduced(), "XM")
    assert len(devices) == 3
    pulldown = [d for d in devices if d[2] == "A" and d[5] == "sg13_lv_nmos"][0]
    assert "w=2u" in pulldown and "ng=2" in pulldown
    assert "ad=4e-13" in pulldown and "pre_layout=0" in pulldown
    other_length = [d for d in devices if d[2] == "B"][0]
    assert "l=0.5u" in other_length and "ng=1" in other_length


def test_mim_units_merge_and_others_stay():
    text = reduced()
    assert lines_of(text, "XC") == [["XC0", "Y", "VSS", "cap_cmim", "w=1.2u", "l=1.2u", "m=2"]]
    assert "X6 A B rppd l=7u w=1u b=0" in text
    assert "Rfloat0 net_1 0 1e15" in text


def test_small_couplings_go_to_ground_on_both_nets():
    text = reduced()
    kept = {(c[1], c[2]): float(c[3]) for c in lines_of(text, "Cw")}
    grounded = {c[1]: float(c[3]) for c in lines_of(text, "Cg")}
    assert kept == {("A", "Y"): 3e-15, ("Y", "VSS"): 4e-16}
    assert grounded == pytest.approx({"A": 2e-16, "B": 7e-16, "VDD": 5e-16})
    total_before = 3e-15 + 2e-16 + 5e-16 + 4e-16
    total_after = sum(kept.values()) + sum(grounded.values())
    assert total_after == pytest.approx(total_before + 2e-16 + 5e-16)


def test_threshold_moves_with_the_option():
    text = reduced(ground_below=1e-16)
    assert len(lines_of(text, "Cw")) == 4
    assert lines_of(text, "Cg") == []


@pytest.mark.parametrize("mangle, message", [
    (lambda t: t.replace(".ends small\n", ""), "exactly one"),
    (lambda t: t.replace("VDD VSS\n", "VDD GND\n", 1), "no VSS port"),
    (lambda t: t.replace("Cw1 A B 2e-16", "Cw1 A B"), "capacitor line"),
    (lambda t: t.replace("Cw1 A B 2e-16", "Cw1 A B 2x"), "can't read"),
    (lambda t: t.replace("Rfloat0", "Lodd"), "unknown line"),
])
def test_garbled_input_fails(mangle, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.reduce(mangle(CASE.read_text()))


def test_missing_file_fails(tmp_path):
    with pytest.raises(reduce.ReduceError, match="no extracted netlist"):
        reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
