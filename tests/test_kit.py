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
