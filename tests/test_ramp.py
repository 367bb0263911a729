import os
import pathlib

import numpy as np
import pytest

import make_benches
import measure
import ramp

VDD = 1.2
PERIOD = make_benches.PERIOD_NS * 1e-9
FIRST_EDGE = make_benches.FIRST_EDGE_NS * 1e-9
WARM = make_benches.RAMP_WARM_UP


def conversion_file(path, inputs, codes, ready_after=50e-9):
    """A wrdata file as a segment deck writes it: a sampling edge per conversion from the
    clock's first edge, then its code."""
    samples = [FIRST_EDGE + PERIOD * k for k in range(len(inputs))]
    points = [0.0]
    for t in samples + [samples[-1] + PERIOD]:
        points += [t - 0.05e-9, t + 0.05e-9, t + 31.2e-9, t + 31.3e-9]
    for t in samples:
        points += [t + ready_after - 0.25e-9, t + ready_after + 0.05e-9, t + ready_after + 4.9e-9,
                   t + ready_after + 5.05e-9]
    time = np.array(sorted(set(points + [samples[-1] + PERIOD + 40e-9])))

    clk = np.zeros_like(time)
    for t in samples + [samples[-1] + PERIOD]:
        clk[(time >= t) & (time < t + 31.25e-9)] = VDD
    vin = np.full_like(time, inputs[0])
    for t, value in zip(samples, inputs):
        vin[time >= t - 40e-9] = value
    dvalid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    for t, code in zip(samples, codes):
        ready = t + ready_after
        dvalid[(time >= ready) & (time < ready + 5e-9)] = VDD
        for bit in range(10):
            bits[bit, time >= ready - 0.2e-9] = VDD if code >> bit & 1 else 0.0
    columns = [clk, vin, dvalid] + [bits[bit] for bit in range(9, -1, -1)]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]),
               fmt="%.9e")


def ideal(vin):
    return measure.ideal_code(vin)


def done_segment(tmp_path, index, inputs, codes):
    folder = tmp_path / f"segment_{index}"
    folder.mkdir()
    conversion_file(folder / "conversions.txt", inputs, codes)
    steps = len(inputs) - make_benches.RAMP_WARM_UP
    part = ramp.Segment(f"segment_{index}", folder, "", steps, VDD)
    part.rows = ramp.segment_rows(folder / "conversions.txt", VDD, steps)
    return part


# segments

def test_segments_cover_the_ramp_once():
    parts = make_benches.ramp_segments()
    repeats = make_benches.RAMP_WARM_UP - 1
    assert len(parts) == 4
    assert all(len(part) == 16 + repeats for part in parts)
    assert all(part[0] == part[repeats] != part[repeats + 1] for part in parts)
    steps = [step for part in parts for step in part[repeats:]]
    assert steps == make_benches.ramp_steps()
    assert steps[0][0] == pytest.approx(-1 + 1 / 64)
    assert steps[-1][0] == pytest.approx(1 - 1 / 64)


def test_segments_must_divide_the_ramp():
    with pytest.raises(ValueError):
        make_benches.ramp_segments(5)


def test_segment_deck_order_and_tolerance():
    (part,) = ramp.segments("/h/header.spice", "/n/cells.spice", "/tmp/ramp", VDD, 1e-3, only=[3])
    lines = part.deck.splitlines()
    assert lines[0] == "* akipipe ramp segment 3"
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    top = lines.index(f".include {ramp.ROOT}/spice/akipipe.spice")
    assert top > 2
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert [line for line in lines[:tran] if line.startswith("option reltol")] == ["option reltol=0.001"]
    assert [line for line in lines[:tran] if line.startswith("option method")] == ["option method=trap"]
    assert 'sim_args=["./akipipe_ctrl_cosim"]' in part.deck
    assert part.steps == 16


def test_reference_segment_keeps_gear():
    (part,) = ramp.segments("/h/header.spice", "/n/cells.spice", "/tmp/ramp", VDD, 1e-5, only=[0],
                            method=None)
    assert "option method" not in part.deck
    assert "option reltol=1e-05" in part.deck


# codes and merge

def test_merge_reads_each_segment_after_its_warm_up(tmp_path):
    first = [(-0.5, 0.5)] * WARM + [(-0.5 + 0.03 * k, 0.5) for k in range(3)]
    second = [(0.2, 0.5)] * WARM + [(0.2 + 0.03 * k, 0.5) for k in range(3)]
    inputs_a = [v for v, _ in first]
    inputs_b = [v for v, _ in second]
    codes_a = [0] * WARM + [ideal(v) for v in inputs_a[WARM:]]
    codes_b = [900] * WARM + [ideal(v) for v in inputs_b[WARM:]]
    codes_b[WARM + 1] += 2
    parts = [done_segment(tmp_path, 1, inputs_b, codes_b),
             done_segment(tmp_path, 0, inputs_a, codes_a)]
    error, rows = ramp.merged_error(parts)
    assert len(rows) == 6
    assert [row[1] for row in rows] == sorted(row[1] for row in rows)
    assert error == pytest.approx(measure.code_error_lsb(inputs_b[WARM + 1], codes_b[WARM + 1]),
                                  abs=1e-6)
    assert 1.5 <= error <= 2.5


@pytest.mark.parametrize("worst", [0, 1])
def test_merge_worst_in_either_segment(tmp_path, worst):
    parts = []
    for index, start in enumerate((-0.4, 0.3)):
        inputs = [start] * WARM + [start + 0.05 * k for k in range(2)]
        codes = [ideal(v) for v in inputs]
        codes[WARM] += 3 if index == worst else -1
        parts.append(done_segment(tmp_path, index, inputs, codes))
    error, _ = ramp.merged_error(parts)
    assert 2.5 <= error <= 3.5


def test_segment_with_too_few_codes_fails(tmp_path):
    inputs = [0.1] * WARM + [0.1, 0.2]
    conversion_file(tmp_path / "conversions.txt", inputs, [ideal(v) for v in inputs])
    with pytest.raises(measure.MeasureError, match="expected 3"):
        ramp.segment_rows(tmp_path / "conversions.txt", VDD, 3)


def test_segment_without_codes_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no codes"):
        ramp.segment_rows(tmp_path / "conversions.txt", VDD, 8)


def test_failed_segment_stops_the_merge(tmp_path):
    inputs = [0.1] * WARM + [0.1, 0.2]
    good = done_segment(tmp_path, 0, inputs, [ideal(v) for v in inputs])
    bad = ramp.Segment("segment_1", tmp_path / "segment_1", "", 2, VDD, failure="ngspice failed")
    with pytest.raises(ramp.RampError, match="segment_1: ngspice failed"):
        ramp.merged_error([good, bad])


# runs, with a stand-in for ngspice

def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def stand_in(tmp_path, name="segment_0"):
    return ramp.Segment(name, tmp_path / name, "* deck\n.end\n", 2, VDD)


def test_run_reads_codes_and_cpu(tmp_path, monkeypatch):
    inputs = [0.1] * WARM + [0.1, 0.2]
    conversion_file(tmp_path / "written.txt", inputs, [ideal(v) for v in inputs])
    fake_ngspice(tmp_path, monkeypatch, f"cp {tmp_path / 'written.txt'} conversions.txt\n")
    (part,) = ramp.run_all([stand_in(tmp_path)], jobs=2)
    assert part.failure == ""
    assert [row[3] for row in part.rows] == [ideal(0.1), ideal(0.2)]
    assert part.cpu_s >= 0
    assert (part.folder / "akipipe_ctrl_cosim").is_symlink()


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: no such vector dvalid'\n",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'\n", "true\n"])
def test_run_failure_is_reported(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    (part,) = ramp.run_all([stand_in(tmp_path)], jobs=1)
    assert part.failure


def test_bench_exits_non_zero_on_a_failed_segment(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    monkeypatch.setattr(ramp, "COSIM", tmp_path / "cosim")
    (tmp_path / "cosim").write_text("")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    assert ramp.main([]) == 1
    captured = capsys.readouterr()
    assert "ramp: segment_0: ngspice failed" in captured.err
    assert "error_lsb" not in captured.out
    assert "segments' cpu total" in captured.out


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert ramp.main([]) == 1
    assert "not set: SIGNOFF_HEADER" in capsys.readouterr().err


def test_no_processes_is_an_error():
    with pytest.raises(ramp.RampError):
        ramp.run_all([], jobs=0)


def test_compare_rejects_an_unknown_segment(capsys):
    assert ramp.main(["compare", "--segment", "8", "--out", str(pathlib.Path("/nonexistent"))]) == 1
    assert "segment 8" in capsys.readouterr().err


@pytest.mark.parametrize("candidate", ["1e-5", "1e-6", "0.5"])
def test_compare_rejects_a_candidate_outside_the_reference_and_0_1(candidate, capsys):
    assert ramp.main(["compare", "--candidate", candidate, "--out", "/nonexistent"]) == 1
    assert "candidate reltol" in capsys.readouterr().err


def test_compare_rejects_a_garbled_candidate():
    with pytest.raises(SystemExit):
        ramp.main(["compare", "--candidate", "tight", "--out", "/nonexistent"])


def test_garbled_process_count_fails(monkeypatch, capsys):
    monkeypatch.setenv("RAMP_JOBS", "four")
    assert ramp.main([]) == 1
    assert "RAMP_JOBS" in capsys.readouterr().err


def test_segment_with_a_missing_middle_code_fails(tmp_path):
    inputs = [0.1] * 2 + [0.1, 0.2, 0.3]
    codes = [ideal(v) for v in inputs]
    conversion_file(tmp_path / "full.txt", inputs, codes)
    data = np.loadtxt(tmp_path / "full.txt")
    # hold DVALID low through the fourth conversion
    time = data[:, 0]
    fourth = FIRST_EDGE + PERIOD * 3
    data[(time > fourth) & (time < fourth + PERIOD), 5] = 0.0
    np.savetxt(tmp_path / "conversions.txt", data)
    with pytest.raises(measure.MeasureError, match="no code for the samples"):
        ramp.segment_rows(tmp_path / "conversions.txt", VDD, 3)
