import pytest

import post


def test_log_figure_reads_its_own_line():
    log = "analog_mw = 0.167\nanalog_mw_extra = 9\ncharge_vdd = -1.2e-12\n"
    assert post.log_figure(log, "analog_mw") == pytest.approx(0.167)
    assert post.log_figure(log, "charge_vdd") == pytest.approx(-1.2e-12)


@pytest.mark.parametrize("log", ["", "analog_mw = \n", "analog_mw = nan-ish\n",
                                 "analog_mw = 1\nanalog_mw = 2\n"])
def test_log_figure_missing_garbled_or_twice_fails(log):
    with pytest.raises(post.PostError):
        post.log_figure(log, "analog_mw")


NAMES = ("analog_ua", "logic_ua", "current_ua")


def test_run_without_log_fails(tmp_path, capsys):
    assert post.run("sleep", [str(tmp_path)], NAMES, lambda folder: 1.0, "note") == 1
    assert "missing" in capsys.readouterr().err


def test_run_adds_the_logic(tmp_path, capsys):
    (tmp_path / "run.log").write_text("analog_ua = 1.5\n")
    assert post.run("sleep", [str(tmp_path)], NAMES, lambda folder: 3.25, "note") == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["* note", "logic_ua = 3.25", "current_ua = 4.75"]


def test_run_fails_when_the_logic_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("analog_ua = 1.5\n")

    def broken(folder):
        raise post.PostError("no netlist")

    assert post.run("sleep", [str(tmp_path)], NAMES, broken, "note") == 1
    assert "no netlist" in capsys.readouterr().err
