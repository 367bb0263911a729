import pathlib
import re

import pytest

import measure

CASES = pathlib.Path(__file__).parent / "cases"
CASE = CASES / "convert_small.txt"

# warm-up twice at 0.3 V, then four conversions: one code high, exact, three low, exact
INPUTS = [0.3, 0.3, 0.2684, -0.5184, 0.95, -0.3]
CODES = [700, 665, 650, 246, 995, 358]
IDEAL = [649, 246, 998, 358]


def make_case(path=CASE):
    """Write the case file with the ramp tests' wrdata writer (from tests/, with tools/ on
    PYTHONPATH: python3 -c 'import test_convert_output as t; t.make_case()')."""
    from test_ramp import conversion_file

    conversion_file(path, INPUTS, CODES)
    text = pathlib.Path(path).read_text()
    pathlib.Path(path).write_text("# Written by tests/test_convert_output.py make_case\n" + text)


def run(arguments, capsys):
    status = measure.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_case_matches_its_generator(tmp_path):
    make_case(tmp_path / "case.txt")
    assert (tmp_path / "case.txt").read_text() == CASE.read_text()


def test_prints_every_conversion_with_its_ideal_code(tmp_path, capsys):
    plot = tmp_path / "codes.png"
    status, out, _ = run(["convert", str(CASE), "--skip", "2", "--vdd", "1.2", "--plot", str(plot)],
                         capsys)
    assert status == 0
    lines = re.findall(r"vin ([+-]\S+) V +code +(\d+) +ideal +(\d+) +error (\S+) LSB", out)
    assert [float(vin) for vin, *_ in lines] == pytest.approx(INPUTS[2:], abs=1e-5)
    assert [int(code) for _, code, _, _ in lines] == CODES[2:]
    assert [int(ideal) for _, _, ideal, _ in lines] == IDEAL
    assert float(lines[0][3]) == pytest.approx(1.08, abs=0.01)
    assert float(lines[2][3]) == pytest.approx(2.90, abs=0.01)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert float(figures["error_lsb"]) == pytest.approx(2.90, abs=0.01)
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert plot.stat().st_size > 5000


def test_ideal_code_clamps_and_rounds_down():
    assert measure.ideal_code(0.0) == 512
    assert measure.ideal_code(-measure.LSB / 4) == 511
    assert measure.ideal_code(-1.5) == 0
    assert measure.ideal_code(1.0) == 1023


def test_garbled_case_fails_clearly(tmp_path, capsys):
    status, out, err = run(["convert", str(CASES / "garbled_wrdata.txt"), "--vdd", "1.2", "--plot",
                            str(tmp_path / "codes.png")], capsys)
    assert status == 1
    assert "cannot read" in err or "columns" in err
    assert not (tmp_path / "codes.png").exists()


def test_unwritable_plot_fails_clearly(tmp_path, capsys):
    status, _, err = run(["convert", str(CASE), "--skip", "2", "--vdd", "1.2", "--plot",
                          str(tmp_path / "none" / "codes.png")], capsys)
    assert status == 1
    assert "cannot write the plot" in err
