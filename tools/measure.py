#!/usr/bin/env python3
"""Figures of the akipipe benches from ngspice wrdata files.

  measure.py convert DATA [--skip N] [--plot PNG]  error_lsb and margin_ns of a conversion run
  measure.py ramp DATA [--skip N] [--plot PNG]     error_lsb of a ramp
  measure.py residue DATA                          gain and deviation_mv in stage-two units
  measure.py residue-cm DATA                       gain_cm_low and gain_cm_high
  measure.py residue-channel DATA --skip N --expect M   deviation_mv and start_mv, read in place
  measure.py loop DATA                             phase_margin_deg of an AC loop gain
  measure.py wake DATA                             first_valid_ns after the last enable edge
"""

import argparse
import math
import sys

import numpy as np

FULL_SCALE = 2.0              # V differential
BITS = 10
LSB = FULL_SCALE / 2 ** BITS  # V
STAGE_TWO_MSB = 0.5           # stage-two units moved by bit 6
DOUT_BITS = [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]


class MeasureError(RuntimeError):
    pass


# wrdata files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' (or the sweep) first.

    wrdata writes a scale column before every vector; the scales must agree.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for "
                           f"{', '.join(names)}")
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], scale):
            raise MeasureError(f"{path}: scale of column {names[index]} differs from the first")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    columns = {"time": scale}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# waveforms

def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upward, linearly interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value), -threshold)


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def output_codes(columns, vdd, settle=0.5e-9):
    """Codes on DOUT, read settle after each rising DVALID edge: [(t_valid, code)]."""
    missing = [name for name in DOUT_BITS + ["dvalid"] if name not in columns]
    if missing:
        raise MeasureError(f"missing columns: {', '.join(missing)}")
    time = columns["time"]
    valid = rising_edges(time, columns["dvalid"], vdd / 2)
    valid = valid[valid + settle <= time[-1]]
    codes = np.zeros(len(valid), dtype=int)
    for weight, name in zip(range(BITS - 1, -1, -1), DOUT_BITS):
        level = sample(time, columns[name], valid + settle)
        codes += (level > vdd / 2).astype(int) << weight
    return list(zip(valid, codes))


MIN_CONVERSION = 20e-9  # no conversion is shorter; a code just after an edge is the one before


def conversions(columns, vdd):
    """Each code with its sampling edge and the input there: [(t_sample, vin, t_valid, code)].

    A code belongs to the last sampling edge at least MIN_CONVERSION before it, so a late code
    that lands just after the next edge still belongs to its own sample; the input is the
    differential source voltage at that edge.
    """
    time = columns["time"]
    edges = rising_edges(time, columns["clk"], vdd / 2)
    if edges.size == 0:
        raise MeasureError("no sampling edge in the data")
    result = []
    for t_valid, code in output_codes(columns, vdd):
        before = edges[edges < t_valid - MIN_CONVERSION]
        if before.size == 0:
            raise MeasureError(f"a code at {t_valid * 1e9:.2f} ns comes before any sampling edge")
        t_sample = before[-1]
        vin = float(sample(time, columns["vin"], [t_sample])[0])
        result.append((t_sample, vin, t_valid, int(code)))
    return result, edges


def code_error_lsb(vin, code):
    """Distance of a code from the ideal transfer, in LSB (0.5 for a perfect quantiser)."""
    return abs(code + 0.5 - (vin + FULL_SCALE / 2) / LSB)


def ideal_code(vin):
    return int(min(max(math.floor((vin + FULL_SCALE / 2) / LSB), 0), 2 ** BITS - 1))


def conversion_line(vin, code):
    return (f"vin {vin:+.5f} V  code {code:4d}  ideal {ideal_code(vin):4d}  "
            f"error {code_error_lsb(vin, code):.2f} LSB")


def plot_codes(rows, path, title):
    """Codes against the input with the ideal transfer, as a PNG."""
    if not rows:
        raise MeasureError("no conversion to plot")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    vin = np.array([row[1] for row in rows])
    codes = np.array([row[3] for row in rows])
    line = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, 2 ** BITS + 1)
    figure, (transfer, error) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True,
                                                gridspec_kw={"height_ratios": [2, 1]})
    transfer.step(line, [ideal_code(v) for v in line], where="post", color="0.6", label="ideal")
    transfer.plot(vin, codes, "o", color="C0", label="channel")
    transfer.set_ylabel("code")
    transfer.set_title(title)
    transfer.legend(loc="upper left")
    error.axhline(0, color="0.6")
    error.plot(vin, codes - np.array([ideal_code(v) for v in vin]), "o", color="C0")
    error.set_xlabel("differential input (V)")
    error.set_ylabel("code - ideal (LSB)")
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=100)
    except OSError as exc:
        raise MeasureError(f"{path}: cannot write the plot ({exc})") from exc
    finally:
        pyplot.close(figure)


# figures

def sampled_rows(columns, vdd, skip):
    """Conversions of the sampling edges after the first skip ones, with every edge."""
    rows, edges = conversions(columns, vdd)
    if edges.size <= skip:
        raise MeasureError(f"only {edges.size} sampling edges, {skip} of them warm-up")
    return [row for row in rows if row[0] >= edges[skip]], edges


def check_every_sample(rows, edges, skip):
    """Every sampling edge after the warm-up, except the last, must give exactly one code.

    The decks stop shortly after a last edge whose conversion cannot finish. A conversion that
    never asserts DVALID would otherwise just be missing from the rows.
    """
    counts = {float(edge): 0 for edge in edges[skip:-1]}
    for t_sample, *_ in rows:
        if float(t_sample) in counts:
            counts[float(t_sample)] += 1
    missing = [edge for edge, count in counts.items() if count == 0]
    doubled = [edge for edge, count in counts.items() if count > 1]
    if missing:
        raise MeasureError("no code for the samples at "
                           + ", ".join(f"{edge * 1e9:.2f}" for edge in missing) + " ns")
    if doubled:
        raise MeasureError("more than one code for the samples at "
                           + ", ".join(f"{edge * 1e9:.2f}" for edge in doubled) + " ns")


def convert_figures(columns, vdd, skip):
    rows, edges = sampled_rows(columns, vdd, skip)
    if not rows:
        raise MeasureError("no conversion left after the warm-up")
    check_every_sample(rows, edges, skip)
    errors = [code_error_lsb(vin, code) for _, vin, _, code in rows]
    margins = []
    for t_sample, _, t_valid, _ in rows:
        later = edges[edges > t_sample]
        if later.size:
            margins.append(later[0] - t_valid)
    if not margins:
        raise MeasureError("no sampling edge follows the last code")
    return {"error_lsb": max(errors), "margin_ns": min(margins) * 1e9}, rows


def residue_figures(residues, outputs):
    """End-point gain and largest deviation from the end-point line, stage-two units.

    residues: ideal stage-one residues Vin - V_DAC in V; outputs: stage-two values in V.
    """
    residues = np.asarray(residues, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if residues.size < 3 or residues.size != outputs.size:
        raise MeasureError("residue needs three or more points with one output each")
    order = np.argsort(residues)
    residues, outputs = residues[order], outputs[order]
    span = residues[-1] - residues[0]
    if span <= 0:
        raise MeasureError("residues do not span a range")
    gain = (outputs[-1] - outputs[0]) / span
    line = outputs[0] + gain * (residues - residues[0])
    deviation = np.max(np.abs(outputs - line))
    return {"gain": gain, "deviation_mv": deviation * 1e3}


def residue_file(path, vdd):
    """Rows of residue_samples from a residue bench's wrdata file."""
    return residue_samples(read_wrdata(path, ["strobe", "residue", "common", "output"]), vdd)


def residue_samples(columns, vdd):
    """Stage-two value of each integration, from the bench's strobe.

    The strobe rises at the end of the window and falls after stage two's bit 6 has moved by
    0.5 stage-two units, so the step measures stage two's scale on the same netlist.
    Returns [(residue, common mode, stage-two value, step in V)].
    """
    time = columns["time"]
    reads = rising_edges(time, columns["strobe"], vdd / 2)
    steps = falling_edges(time, columns["strobe"], vdd / 2)
    if reads.size == 0 or reads.size != steps.size or np.any(steps <= reads):
        raise MeasureError("strobe edges do not pair up")
    before = sample(time, columns["output"], reads)
    after = sample(time, columns["output"], steps)
    step = after - before
    if np.any(step <= 0):
        raise MeasureError("stage two's bit 6 did not move the output up")
    values = -STAGE_TWO_MSB * before / step
    residue = sample(time, columns["residue"], reads)
    common = sample(time, columns["common"], reads)
    return list(zip(residue, common, values, step))


def residue_bench_figures(rows, common_mode=0.5):
    """Gain and deviation over the integrations at the nominal common mode."""
    line = [(res, value) for res, common, value, _ in rows if abs(common - common_mode) < 1e-3]
    if len(line) < 3:
        raise MeasureError("fewer than three integrations at the nominal common mode")
    figures = residue_figures([res for res, _ in line], [value for _, value in line])
    figures["stage_two_step_mv"] = float(np.mean([step for *_, step in rows])) * 1e3
    return figures


def common_mode_figures(rows, common_mode=0.5):
    """End-point gain at each common mode below and above the nominal one."""
    figures = {}
    for common in sorted({round(c, 3) for _, c, _, _ in rows}):
        if abs(common - common_mode) < 1e-3:
            continue
        ends = sorted((res, value) for res, c, value, _ in rows if abs(c - common) < 1e-3)
        if len(ends) < 2 or ends[-1][0] <= ends[0][0]:
            raise MeasureError(f"common mode {common} V needs two residues")
        name = "gain_cm_low" if common < common_mode else "gain_cm_high"
        if name in figures:
            raise MeasureError(f"more than one common mode on the {name[8:]} side")
        figures[name] = (ends[-1][1] - ends[0][1]) / (ends[-1][0] - ends[0][0])
    if set(figures) != {"gain_cm_low", "gain_cm_high"}:
        raise MeasureError("the common-mode run needs one common mode on each side")
    return figures


# residues read in place in the whole channel

STAGE_ONE_READ = 0.2e-9   # before WIN rises
START_READ = 0.1e-9       # stage two's top plates before WIN rises


def in_place_samples(columns, vdd):
    """Each integration of a channel run, read on the plates.

    Stage one's residue is read STAGE_ONE_READ before WIN rises; stage two's value just before
    its first decision (the first CLKC2 edge after WIN falls), and its scale from bit 6: the
    plates at the third CLKC2 edge, once bit 6 has moved and before bit 5 moves, differ from the
    first read by the step that is 0.5 stage-two units.
    Returns [(t_win, stage one V, start V, stage-two value before scaling V, step V)].
    """
    time = columns["time"]
    rises = rising_edges(time, columns["win"], vdd / 2)
    falls = falling_edges(time, columns["win"], vdd / 2)
    clkc2 = np.sort(np.concatenate([rising_edges(time, columns["clkc2"], vdd / 2),
                                    falling_edges(time, columns["clkc2"], vdd / 2)]))
    rows = []
    for index, rise in enumerate(rises):
        fall = falls[falls > rise]
        if fall.size == 0:
            raise MeasureError(f"WIN rising at {rise * 1e9:.2f} ns never falls")
        if index + 1 < rises.size and fall[0] > rises[index + 1]:
            raise MeasureError(f"WIN rising at {rise * 1e9:.2f} ns rises again before it falls")
        later = clkc2[clkc2 > fall[0]]
        if index + 1 < rises.size:
            later = later[later < rises[index + 1]]
        if later.size < 3:
            raise MeasureError(f"stage two takes fewer than two decisions after the window at "
                               f"{rise * 1e9:.2f} ns")
        first = sample(time, columns["first"], [rise - STAGE_ONE_READ])[0]
        start = sample(time, columns["second"], [rise - START_READ])[0]
        before, moved = sample(time, columns["second"], later[[0, 2]])
        rows.append((rise, first, start, before, abs(moved - before)))
    return rows


def in_place_figures(rows, skip, expect):
    """Deviation from the end-point line of stage two's value against stage one's residue over
    the integrations after skip, in stage-two units, and the largest start on stage two's plates.

    The scale is the median bit-6 step of the judged integrations; the line runs through the
    integrations with the smallest and largest stage-one residue.
    """
    if len(rows) != expect:
        raise MeasureError(f"{len(rows)} integrations, expected {expect}")
    judged = rows[skip:]
    if len(judged) < 3:
        raise MeasureError("fewer than three integrations after the warm-up")
    step = float(np.median([row[4] for row in judged]))
    if step <= 0:
        raise MeasureError("stage two's bit 6 does not move its plates")
    values = [-STAGE_TWO_MSB * before / step for *_, before, _ in judged]
    deviation = residue_figures([row[1] for row in judged], values)["deviation_mv"]
    start = max(abs(row[2]) for row in judged)
    return {"deviation_mv": deviation, "start_mv": start * 1e3, "stage_two_step_mv": step * 1e3}


def phase_margin(frequency, gain_real, gain_imag):
    """Phase margin and unity-gain frequency of a loop gain T, degrees and Hz.

    T is taken as minus the returned over the injected signal, so a negative-feedback loop
    starts near 0 degrees at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(gain_real) + 1j * np.asarray(gain_imag)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is under 1 at the lowest frequency")
    phase = np.unwrap(np.angle(loop))
    if abs(math.degrees(phase[0])) > 90:
        raise MeasureError(f"loop gain phase is {math.degrees(phase[0]):.0f} degrees at the "
                           "lowest frequency, so the loop is not negative feedback as taken")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls under 1")
    k = below[0]
    f0, f1 = math.log(frequency[k - 1]), math.log(frequency[k])
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = -m0 / (m1 - m0)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(crossing_phase), math.exp(f0 + share * (f1 - f0))


def first_valid_ns(codes, enable_time, settled_count=4, tolerance_lsb=2):
    """Time from enable to the first code within tolerance of the settled value.

    codes: [(t_valid, code)] in time order; the settled value is the median of the last
    settled_count codes after enable.
    """
    after = [(t, c) for t, c in codes if t > enable_time]
    if len(after) < settled_count + 1:
        raise MeasureError(f"only {len(after)} codes after enable")
    settled = float(np.median([c for _, c in after[-settled_count:]]))
    for t, code in after:
        if abs(code - settled) <= tolerance_lsb:
            return (t - enable_time) * 1e9
    raise MeasureError("no code came within tolerance")


# command line

CONVERSION_COLUMNS = ["clk", "vin", "dvalid"] + DOUT_BITS


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("convert", "ramp"):
        command = sub.add_parser(name)
        command.add_argument("data")
        command.add_argument("--skip", type=int, default=0, help="warm-up conversions")
        command.add_argument("--vdd", type=float, required=True)
        command.add_argument("--plot", help="PNG of the codes against the ideal transfer")
    for name in ("residue", "residue-cm"):
        command = sub.add_parser(name)
        command.add_argument("data")
        command.add_argument("--vdd", type=float, required=True)
    command = sub.add_parser("residue-channel")
    command.add_argument("data")
    command.add_argument("--skip", type=int, required=True, help="integrations not judged")
    command.add_argument("--expect", type=int, required=True, help="integrations in the run")
    command.add_argument("--vdd", type=float, required=True)
    command = sub.add_parser("loop")
    command.add_argument("data")
    command = sub.add_parser("wake")
    command.add_argument("data")
    command.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command in ("convert", "ramp"):
            columns = read_wrdata(args.data, CONVERSION_COLUMNS)
            rows, _ = sampled_rows(columns, args.vdd, args.skip)
            for t_sample, vin, t_valid, code in rows:
                print(f"* sample {t_sample * 1e9:8.2f} ns  {conversion_line(vin, code)}  "
                      f"ready {t_valid * 1e9:8.2f} ns")
            if args.plot:
                plot_codes(rows, args.plot, f"akipipe {args.command}, schematic, "
                           f"VDD {args.vdd:g} V")
                print(f"* codes plotted in {args.plot}")
            figures, rows = convert_figures(columns, args.vdd, args.skip)
            if args.command == "ramp":
                figures = {"error_lsb": figures["error_lsb"]}
            print_figures(figures)
        elif args.command in ("residue", "residue-cm"):
            rows = residue_file(args.data, args.vdd)
            for res, common, value, step in rows:
                print(f"* residue {res * 1e3:+7.2f} mV  common {common:.3f} V  stage two "
                      f"{value:+.5f}  gain {value / res if res else float('nan'):.4f}  "
                      f"step {step * 1e3:.3f} mV")
            print_figures(residue_bench_figures(rows) if args.command == "residue"
                          else common_mode_figures(rows))
        elif args.command == "residue-channel":
            rows = in_place_samples(
                read_wrdata(args.data, ["win", "clkc2", "first", "second"]), args.vdd)
            for index, (rise, first, start, before, step) in enumerate(rows):
                mark = "warm-up" if index < args.skip else "judged "
                print(f"* {mark} window {rise * 1e9:8.2f} ns  stage one {first * 1e3:+8.2f} mV  "
                      f"start {start * 1e3:+7.3f} mV  stage two {before * 1e3:+8.2f} mV  "
                      f"step {step * 1e3:.2f} mV")
            print_figures(in_place_figures(rows, args.skip, args.expect))
        elif args.command == "loop":
            columns = read_wrdata(args.data, ["real", "imag"])
            margin, crossing = phase_margin(columns["time"], columns["real"], columns["imag"])
            print(f"* unity loop gain at {crossing:.4g} Hz")
            print_figures({"phase_margin_deg": margin})
        elif args.command == "wake":
            columns = read_wrdata(args.data, ["en", "dvalid"] + DOUT_BITS)
            enables = rising_edges(columns["time"], columns["en"], args.vdd / 2)
            if enables.size == 0:
                raise MeasureError("EN never rises")
            codes = output_codes(columns, args.vdd)
            for t_valid, code in codes:
                print(f"* code {code:4d} ready {t_valid * 1e9:9.2f} ns")
            print_figures({"first_valid_ns": first_valid_ns(codes, enables[-1])})
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
