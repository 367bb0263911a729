import pathlib

import pytest

import layout_core

CASE = pathlib.Path(__file__).parent / "cases" / "layout_small.spice"


def devices():
    return {d.name: d for d in layout_core.flatten(layout_core.read_subcircuits(CASE), "layout_small")}


def test_flatten_names_nets_and_takes_parameters():
    found = devices()
    assert set(found) == {"XI1/XMP", "XI1/XMN", "XI2/XMP", "XI2/XMN", "XC", "XR", "XMW"}
    assert found["XI1/XMN"].params["w"] == 1.0
    assert found["XI2/XMN"].params["w"] == 0.5
    assert found["XI1/XMP"].params["w"] == 1.0
    assert found["XI1/XMN"].nets == ["MID", "A", "VSS", "VSS"]
    assert found["XC"].params["m"] == 4
    assert found["XR"].nets == ["A", "MID"]


def test_whole_splits_by_m_width_and_resistor_length():
    found = devices()
    assert len(layout_core.whole(found["XC"])) == 4
    wide = layout_core.whole(found["XMW"])
    assert sum(p.params["w"] for p in wide) == pytest.approx(24.0)
    assert all(layout_core.piece_width(p) <= layout_core.MAX_PIECE for p in wide)
    assert len(wide) > 1
    units = layout_core.whole(found["XR"])
    assert len(units) == 2 and units[0].params["l"] == 60.0
    assert units[0].nets[0] == "A" and units[-1].nets[1] == "MID"
    assert units[0].nets[1] == units[1].nets[0] != "MID"


def test_common_centroid_order():
    found = devices()
    order = layout_core.common_centroid(found["XMW"], found["XMW"], 2)
    assert [p.params["ng"] for p in order] == [12, 12, 12, 12]
    pieces = layout_core.common_centroid(found["XI1/XMN"], found["XI2/XMN"], 2)
    assert [p.device for p in pieces] == ["XI1/XMN", "XI2/XMN", "XI2/XMN", "XI1/XMN"]
    assert pieces[0].params["w"] == 0.5 and pieces[1].params["w"] == 0.25


def test_split_that_does_not_divide_fails():
    device = devices()["XMW"]
    with pytest.raises(layout_core.LayoutError, match="does not split"):
        layout_core.split(device, 5)


@pytest.mark.parametrize("text, message", [
    (".subckt a X Y\nXM X Y Z Z nomodel w=1u l=1u\n.ends a\n", "unknown model"),
    (".subckt a X Y\nXI X b\n.ends a\n.subckt b P Q R\n.ends b\n", "nodes for b"),
    (".subckt a X Y\nXM X Y X Y sg13_lv_nmos w=1q l=1u\n.ends a\n", "can't read"),
    ("XM X Y X Y sg13_lv_nmos w=1u l=1u\n", "outside a subcircuit"),
])
def test_bad_netlists_fail(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(layout_core.LayoutError, match=message):
        layout_core.flatten(layout_core.read_subcircuits(path), "a")


def test_plan_that_names_a_missing_device_fails():
    with pytest.raises(layout_core.LayoutError, match="lacks"):
        layout_core.plan("residue_amp", list(devices().values()))


def test_unknown_block_fails():
    with pytest.raises(SystemExit, match="unknown block"):
        layout_core.main(["nokit_block"])
