import math
import pathlib

import numpy as np
import pytest

import measure

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


def write_wrdata(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def square(time, edges_up, edges_down):
    level = np.zeros_like(time)
    for up, down in zip(edges_up, edges_down):
        level[(time >= up) & (time < down)] = VDD
    return level


def conversion_columns(samples, codes, ready, time_end=700e-9, step=0.05e-9):
    """A clock with a rising edge at each sample time and DOUT/DVALID as the channel drives them."""
    time = np.arange(0, time_end, step)
    clk = square(time, samples, [t + 31.25e-9 for t in samples])
    columns = {"time": time, "clk": clk}
    columns["dvalid"] = square(time, ready, [t + 5e-9 for t in ready])
    for bit in range(10):
        level = np.zeros_like(time)
        for t_valid, code in zip(ready, codes):
            if code >> bit & 1:
                level[time >= t_valid - 0.2e-9] = VDD
            else:
                level[time >= t_valid - 0.2e-9] = 0
        columns[f"dout{bit}"] = level
    return columns


def centred(codes):
    return [-1 + (code + 0.5) * measure.LSB for code in codes]


def with_inputs(columns, samples, inputs):
    time = columns["time"]
    vin = np.full_like(time, inputs[0])
    for t_sample, value in zip(samples, inputs):
        vin[time >= t_sample - 5e-9] = value
    columns["vin"] = vin
    return columns


# reading

def test_reads_columns(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "data.txt", time, [time * 2, time * 3])
    columns = measure.read_wrdata(tmp_path / "data.txt", ["a", "b"])
    assert np.allclose(columns["b"], time * 3)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1, 4)
    write_wrdata(tmp_path / "data.txt", time, [time])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "data.txt", ["a", "b"])


def test_rising_edges_ignore_falling():
    time = np.linspace(0, 10, 1001)
    value = square(time, [2.0, 6.0], [4.0, 8.0])
    edges = measure.rising_edges(time, value, VDD / 2)
    assert len(edges) == 2
    assert edges == pytest.approx([2.0, 6.0], abs=0.011)


# codes

def test_decodes_bit_order():
    samples = [10e-9, 72.5e-9]
    codes = [0b1000000001, 0b0000000110]
    ready = [60e-9, 122.5e-9]
    columns = conversion_columns(samples, codes, ready, time_end=200e-9)
    decoded = [code for _, code in measure.output_codes(columns, VDD)]
    assert decoded == codes


def test_convert_error_and_margin():
    samples = [10e-9 + 62.5e-9 * k for k in range(4)]
    ideal = [256, 512, 665, 972]
    inputs = centred(ideal)
    codes = list(ideal)
    codes[2] += 2
    ready = [samples[0] + 50e-9, samples[1] + 55e-9, samples[2] + 45e-9, samples[3] + 52e-9]
    columns = with_inputs(conversion_columns(samples + [samples[-1] + 62.5e-9], codes, ready,
                                             time_end=330e-9), samples, inputs)
    figures, rows = measure.convert_figures(columns, VDD, skip=0)
    assert figures["error_lsb"] == pytest.approx(2.0, abs=0.01)
    # margins 12.5, 7.5, 17.5 and 10.5 ns: the least is the second
    assert figures["margin_ns"] == pytest.approx(7.5, abs=0.05)


def test_convert_worst_in_either_order():
    samples = [10e-9 + 62.5e-9 * k for k in range(3)]
    ideal = [563, 614, 665]
    inputs = centred(ideal)
    for offsets in ([3, 0, 1], [1, 0, 3]):
        codes = [code + offset for code, offset in zip(ideal, offsets)]
        ready = [t + 50e-9 for t in samples]
        columns = with_inputs(conversion_columns(samples + [samples[-1] + 62.5e-9], codes, ready,
                                                 time_end=270e-9), samples, inputs)
        figures, _ = measure.convert_figures(columns, VDD, skip=0)
        assert figures["error_lsb"] == pytest.approx(3.0, abs=0.01)


def test_skip_drops_warm_up():
    samples = [10e-9 + 62.5e-9 * k for k in range(3)]
    inputs = [0.1, 0.2, 0.3]
    codes = [math.floor((v + 1) / measure.LSB) for v in inputs]
    codes[0] += 40
    ready = [t + 50e-9 for t in samples]
    columns = with_inputs(conversion_columns(samples + [samples[-1] + 62.5e-9], codes, ready,
                                             time_end=270e-9), samples, inputs)
    figures, _ = measure.convert_figures(columns, VDD, skip=1)
    assert figures["error_lsb"] < 1


def test_error_sign_of_input():
    assert measure.code_error_lsb(0.0, 512) == pytest.approx(0.5)
    assert measure.code_error_lsb(-0.00390625, 512) == pytest.approx(2.5)


# residue

def test_residue_gain_and_deviation():
    residues = np.linspace(-0.0625, 0.0625, 11)
    outputs = 8 * residues
    figures = measure.residue_figures(residues, outputs)
    assert figures["gain"] == pytest.approx(8.0)
    assert figures["deviation_mv"] == pytest.approx(0.0, abs=1e-9)
    bowed = outputs + 0.004 * (1 - (residues / 0.0625) ** 2)
    figures = measure.residue_figures(residues[::-1], bowed[::-1])
    assert figures["gain"] == pytest.approx(8.0)
    assert figures["deviation_mv"] == pytest.approx(4.0, rel=1e-6)


def test_residue_negative_gain_keeps_sign():
    residues = np.linspace(-0.0625, 0.0625, 5)
    assert measure.residue_figures(residues, -4 * residues)["gain"] == pytest.approx(-4)


def test_residue_worst_in_either_order():
    residues = np.linspace(-0.0625, 0.0625, 5)
    for bumps in ([0, 0.006, 0, 0.002, 0], [0, 0.002, 0, 0.006, 0]):
        figures = measure.residue_figures(residues, 8 * residues + np.array(bumps))
        assert figures["deviation_mv"] == pytest.approx(6.0)


def test_residue_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.residue_figures([0.0, 0.1], [0.0, 0.8])


# loop gain

def test_one_pole_loop():
    frequency = np.logspace(0, 8, 801)
    loop = 100 / (1 + 1j * frequency / 1e3)
    margin, crossing = measure.phase_margin(frequency, loop.real, loop.imag)
    assert crossing == pytest.approx(1e3 * math.sqrt(100 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(90.6, abs=0.2)


def test_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    loop = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    margin, crossing = measure.phase_margin(frequency, loop.real, loop.imag)
    expected = 180 + math.degrees(np.angle(1000 / ((1 + 1j * crossing / 1e3) * (1 + 1j * crossing / 1e6))))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_inverted_loop_fails():
    frequency = np.logspace(0, 8, 801)
    loop = -100 / (1 + 1j * frequency / 1e3)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


# wake-up

def test_first_valid():
    codes = [(100e-9, 0), (162.5e-9, 300), (225e-9, 511), (287.5e-9, 513)]
    codes += [(287.5e-9 + 62.5e-9 * k, 512) for k in range(1, 6)]
    assert measure.first_valid_ns(codes, 20e-9) == pytest.approx(205.0)


def test_first_valid_ignores_codes_before_enable():
    codes = [(10e-9, 512)] + [(100e-9 + 62.5e-9 * k, 600 if k < 2 else 512) for k in range(8)]
    assert measure.first_valid_ns(codes, 50e-9) == pytest.approx(175.0)


def test_first_valid_needs_codes():
    with pytest.raises(measure.MeasureError):
        measure.first_valid_ns([(100e-9, 512)], 0.0)


# residue bench

def residue_bench_columns(points, period=40e-9, step=0.05e-9, scale=0.42, offset=0.0):
    """Stage-two top-plate difference for each (residue, common mode, gain); scale is alpha2."""
    time = np.arange(0, period * len(points) + 5e-9, step)
    strobe = np.zeros_like(time)
    output = np.zeros_like(time)
    residue = np.zeros_like(time)
    common = np.zeros_like(time)
    for index, (res, cm, gain) in enumerate(points):
        start = period * index
        read, moved = start + 34e-9, start + 37.5e-9
        window = (time >= start) & (time < start + period)
        residue[window], common[window] = res, cm
        strobe[(time >= read) & (time < moved)] = VDD
        value = gain * res + offset
        output[window & (time >= start + 30e-9)] = -value * scale
        output[window & (time >= start + 35e-9)] = (-value + 0.5) * scale
    return {"time": time, "strobe": strobe, "residue": residue, "common": common,
            "output": output}


def test_residue_bench_scale_and_gain():
    points = [(-0.0625 + 0.0125 * k, 0.5, 8.0) for k in range(11)]
    points += [(-0.0625, 0.45, 7.5), (0.0625, 0.45, 7.5), (-0.0625, 0.55, 8.3), (0.0625, 0.55, 8.3)]
    rows = measure.residue_samples(residue_bench_columns(points), VDD)
    figures = measure.residue_bench_figures(rows)
    assert figures["gain"] == pytest.approx(8.0, rel=1e-6)
    assert figures["deviation_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["stage_two_step_mv"] == pytest.approx(210.0, rel=1e-6)
    figures = measure.common_mode_figures(rows)
    assert figures["gain_cm_low"] == pytest.approx(7.5, rel=1e-6)
    assert figures["gain_cm_high"] == pytest.approx(8.3, rel=1e-6)


def test_common_mode_needs_both_sides():
    points = [(-0.0625, 0.45, 7.5), (0.0625, 0.45, 7.5), (-0.0625, 0.5, 8.0), (0.0625, 0.5, 8.0)]
    rows = measure.residue_samples(residue_bench_columns(points), VDD)
    with pytest.raises(measure.MeasureError):
        measure.common_mode_figures(rows)


def test_residue_bench_step_scale_cancels():
    points = [(-0.0625 + 0.0125 * k, 0.5, 8.0) for k in range(11)]
    figures = measure.residue_bench_figures(
        measure.residue_samples(residue_bench_columns(points, scale=0.3), VDD))
    assert figures["gain"] == pytest.approx(8.0, rel=1e-6)


def test_residue_bench_unpaired_strobe_fails():
    points = [(-0.0625 + 0.0125 * k, 0.5, 8.0) for k in range(4)]
    columns = residue_bench_columns(points)
    columns["strobe"][-200:] = VDD
    with pytest.raises(measure.MeasureError):
        measure.residue_samples(columns, VDD)


def test_late_code_keeps_its_sample_and_margin_goes_negative():
    samples = [10e-9 + 62.5e-9 * k for k in range(3)]
    ideal = [563, 614, 665]
    inputs = centred(ideal)
    ready = [samples[0] + 50e-9, samples[1] + 63e-9, samples[2] + 50e-9]
    columns = with_inputs(conversion_columns(samples + [samples[-1] + 62.5e-9], ideal, ready,
                                             time_end=270e-9), samples, inputs)
    figures, rows = measure.convert_figures(columns, VDD, skip=0)
    assert [row[0] for row in rows] == pytest.approx(samples, abs=0.1e-9)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["margin_ns"] == pytest.approx(-0.5, abs=0.05)


def test_missing_code_fails_and_names_its_sample():
    samples = [10e-9 + 62.5e-9 * k for k in range(5)]
    inputs = [0.1, 0.2, 0.3, 0.4, 0.5]
    codes = [math.floor((v + 1) / measure.LSB) for v in inputs]
    ready = [t + 50e-9 for t in samples]
    # the third conversion never asserts DVALID
    columns = with_inputs(conversion_columns(samples + [samples[-1] + 62.5e-9],
                                             codes[:2] + codes[3:], ready[:2] + ready[3:],
                                             time_end=400e-9), samples, inputs)
    with pytest.raises(measure.MeasureError, match=r"no code for the samples at 13[45]\.\d\d ns$"):
        measure.convert_figures(columns, VDD, skip=1)
    figures, rows = measure.convert_figures(columns, VDD, skip=3)
    assert len(rows) == 2


def test_missing_code_in_warm_up_keeps_the_rest():
    samples = [10e-9 + 62.5e-9 * k for k in range(4)]
    inputs = [0.1, 0.2, 0.3, 0.4]
    codes = [math.floor((v + 1) / measure.LSB) for v in inputs]
    ready = [t + 50e-9 for t in samples]
    columns = with_inputs(conversion_columns(samples + [samples[-1] + 62.5e-9], codes[1:],
                                             ready[1:], time_end=330e-9), samples, inputs)
    _, rows = measure.convert_figures(columns, VDD, skip=2)
    assert [row[3] for row in rows] == codes[2:]


# residues read in place

def in_place_columns(points, step=0.36, period=62.5e-9):
    """WIN, CLKC2 and the two plate differentials of a channel run.

    points: (stage-one residue V, stage-two value in stage-two units, start V) per integration.
    WIN is high from 20 to 30 ns of each period, CLKC2 toggles at 33, 35 and 39 ns, and bit 6
    moves the plates by -step from 35.2 to 36 ns, after the second edge.
    """
    time = np.arange(0, period * len(points), 0.02e-9)
    win, clkc2, first, second = (np.zeros_like(time) for _ in range(4))
    level = 0.0
    for index, (residue, value, start) in enumerate(points):
        t0 = period * index
        win[(time >= t0 + 20e-9) & (time < t0 + 30e-9)] = VDD
        for edge in (33e-9, 35e-9, 39e-9):
            level = VDD - level
            clkc2[time >= t0 + edge] = level
        inside = (time >= t0) & (time < t0 + period)
        first[inside] = residue
        plates = -value * step / measure.STAGE_TWO_MSB
        knots = [t0, t0 + 20e-9, t0 + 31e-9, t0 + 35.2e-9, t0 + 36e-9, t0 + period]
        second[inside] = np.interp(time[inside], knots,
                                   [start, start, plates, plates, plates - step, plates - step])
    return {"time": time, "win": win, "clkc2": clkc2, "first": first, "second": second}


def in_place(points, skip=0, step=0.36):
    rows = measure.in_place_samples(in_place_columns(points, step), VDD)
    return measure.in_place_figures(rows, skip, len(points))


def test_in_place_deviation_start_and_scale():
    residues = [-0.06, -0.03, 0.0, 0.03, 0.06]
    bends = [0, 0, 0.004, 0, 0]
    starts = [0.001, -0.003, 0.002, 0, 0]
    figures = in_place([(r, 8 * r + b, s) for r, b, s in zip(residues, bends, starts)])
    assert figures["deviation_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["start_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["stage_two_step_mv"] == pytest.approx(360.0, rel=1e-3)


def test_in_place_scale_cancels_with_the_step():
    points = [(r, 8 * r + b, 0) for r, b in zip([-0.06, 0.0, 0.06], [0, 0.004, 0])]
    assert in_place(points, step=0.18)["deviation_mv"] == pytest.approx(4.0, rel=1e-3)


def test_in_place_worst_in_either_order():
    points = [(r, 8 * r + b, s) for r, b, s in
              zip([-0.06, -0.03, 0.0, 0.03, 0.06], [0, 0.002, 0, -0.005, 0], [0, 0.004, 0, -0.002, 0])]
    for order in (points, points[::-1]):
        figures = in_place(order)
        assert figures["deviation_mv"] == pytest.approx(5.0, rel=1e-3)
        assert figures["start_mv"] == pytest.approx(4.0, rel=1e-3)


def test_in_place_skips_the_warm_up():
    points = [(0.0, 0.3, 0.05)] + [(r, 8 * r, 0.001) for r in (-0.06, 0.0, 0.06)]
    figures = in_place(points, skip=1)
    assert figures["deviation_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["start_mv"] == pytest.approx(1.0, rel=1e-3)


def test_in_place_count_must_match():
    points = [(r, 8 * r, 0) for r in (-0.06, 0.0, 0.06)]
    rows = measure.in_place_samples(in_place_columns(points), VDD)
    with pytest.raises(measure.MeasureError, match="3 integrations, expected 4"):
        measure.in_place_figures(rows, 0, 4)


def test_in_place_needs_stage_two_decisions():
    columns = in_place_columns([(r, 8 * r, 0) for r in (-0.06, 0.0, 0.06)])
    columns["clkc2"][columns["time"] > 150e-9] = columns["clkc2"][-1]
    with pytest.raises(measure.MeasureError, match="fewer than two decisions"):
        measure.in_place_samples(columns, VDD)


def test_in_place_garbled_file_fails(capsys):
    assert measure.main(["residue-channel", str(CASES / "garbled_wrdata.txt"), "--skip", "0",
                         "--expect", "3", "--vdd", "1.2"]) == 1
    assert "cannot read" in capsys.readouterr().err
