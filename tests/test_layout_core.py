import pathlib

import gdstk
import pytest

import layout_core

CASE = pathlib.Path(__file__).parent / "cases" / "layout_small.spice"
AMPLIFIER = pathlib.Path(__file__).parents[1] / "spice" / "residue_amp.spice"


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


def amplifier_rows():
    found = layout_core.flatten(layout_core.read_subcircuits(AMPLIFIER), "residue_amp")
    rows = [row for _, row in layout_core.plan("residue_amp", found) if isinstance(row, layout_core.MirroredRow)]
    return found, rows


def test_amplifier_halves_are_twins_and_the_pair_is_common_centroid():
    found, rows = amplifier_rows()
    twins = layout_core.twin_nets("residue_amp")
    assert twins["INP"] == "INN" and twins["SOURCEN"] == "SOURCEP" and "VBP" not in twins
    for row in rows:
        for piece, twin in zip(row.left, row.right, strict=True):
            assert twin.nets == [twins.get(net, net) for net in piece.nets]
            assert twin.params == piece.params
        for piece in row.centre:
            assert sorted(twins.get(net, net) for net in piece.nets) == sorted(piece.nets)
    placed = {piece.device for row in rows for piece in layout_core.members(row)}
    assert {d.name for d in found if set(d.nets) & set(twins)} <= placed
    pair = rows[0]
    order = [p.device[-1] for p in pair.left + pair.right[::-1] if p.device in ("XMINP", "XMINN")]
    assert "".join(order) == "PNNPNPPN"


def symmetric_footprint(self, piece, pcells, count=1):
    """A stand-in for a device cell: P nets a quarter across, N nets three quarters, others in
    the middle, so the cell is lopsided unless it joins a P net to its twin."""
    self.count += 1
    width = layout_core.piece_width(piece)
    cell = gdstk.Cell(f"stand_in{self.count}")
    cell.add(gdstk.rectangle((0, 0), (width, 1)))
    where = {"P": 0.25, "N": 0.75}
    terminals = [layout_core.Terminal(net, width * where.get(net[-1], 0.5) if net in self.twins else width / 2,
                                      0.5, "metal2") for net in piece.nets]
    return layout_core.Footprint(cell, (0.0, 0.0, width, 1.3), terminals, piece.kind)


def test_each_amplifier_row_is_its_own_mirror_image(monkeypatch):
    found, rows = amplifier_rows()
    monkeypatch.setattr(layout_core.Drawing, "footprint", symmetric_footprint)
    drawing = layout_core.Drawing("residue_amp", found, [], pathlib.Path("."))
    drawing.count = 0
    taps = {name: gdstk.Cell(name) for name in ("ptap1", "ntap1")}
    for cell in taps.values():
        cell.add(gdstk.rectangle((0, 0), (1, 1)))
    for row in rows:
        placed = drawing.place_mirrored("mos", row, taps)
        ends = {(t.net, round(x + t.x, 4) + 0.0) for f, x in zip(placed.footprints, placed.xs) for t in f.terminals}
        assert ends == {(drawing.twins.get(net, net), -x + 0.0) for net, x in ends}
        low, high = layout_core.extent(placed)
        assert low == pytest.approx(-high)


def test_unknown_block_fails():
    with pytest.raises(SystemExit, match="unknown block"):
        layout_core.main(["nokit_block"])


def test_amplifier_outputs_sit_apart_from_the_inner_nodes(tmp_path):
    # After release the inner nodes swing about 200 mV, so each output takes the quiet slot
    # nearest its row, with other quiet tracks between it and its inner node.
    _, drawing = layout_core.draw("residue_amp", tmp_path)
    shared = 0
    for _, chosen in drawing.assignments:
        slots = {key: number for key, (number, _, _) in chosen.items() if isinstance(key, str)}
        if "OUTP" not in slots:
            continue
        quiet = [number for key, number in slots.items() if key in layout_core.SENSITIVE["residue_amp"]]
        assert slots["OUTP"] == max(quiet)
        if "INNERP" in slots:
            shared += 1
            assert slots["OUTP"] - slots["INNERP"] >= 4
    assert shared >= 1
