import pytest

import kit


@pytest.mark.parametrize("text, value", [("1.2u", 1.2e-6), ("3e-15", 3e-15), ("10 f", 10e-15),
                                         ("-0.5m", -0.5e-3), ("7", 7.0)])
def test_spice_number_reads_the_unit(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "1.2x", "u1", "1.2meg"])
def test_spice_number_fails_on_a_garbled_value(text):
    with pytest.raises(ValueError, match="can't read the value"):
        kit.spice_number(text)


def test_cell_netlist_is_the_schematic_of_a_block_not_drawn():
    assert kit.cell_netlist("cdac1") == kit.ROOT / "spice" / "cdac1.spice"


def test_cell_netlist_is_the_reduced_extraction_of_a_drawn_block(monkeypatch, tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "window_gen.reduced.spice").write_text("* reduced\n")
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert kit.cell_netlist("window_gen") == tmp_path / "build" / "extracted" / "window_gen.reduced.spice"


def test_cell_netlist_fails_without_the_extraction(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    with pytest.raises(kit.KitError, match="run make layout"):
        kit.cell_netlist("residue_amp")


def test_cell_netlist_fails_on_an_unknown_block():
    with pytest.raises(kit.KitError, match="no netlist for no_such_block"):
        kit.cell_netlist("no_such_block")
