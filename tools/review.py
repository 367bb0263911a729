#!/usr/bin/env python3
"""Runs that no locked row needs, kept for the design review: each prints its figures and
writes them to build/review/NAME.txt."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import make_benches  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["sample_switch", "cdac1", "comparator", "residue_amp", "window_gen", "cdac2", "bias"]
WORKERS = 3


class ReviewError(RuntimeError):
    pass


def localise(deck, corner, temp, mismatch=False, schematic=False):
    """Corner header and every block netlist, with the project's paths made absolute: the
    netlists the channel's benches simulate, or every schematic."""
    deck = (deck.replace("$ROOT", str(ROOT))
            .replace(".include spice/", f".include {ROOT}/spice/")
            .replace(".include benches/", f".include {ROOT}/benches/"))
    title, body = deck.split("\n", 1)
    try:
        paths = [ROOT / "spice" / f"{cell}.spice" if schematic else kit.cell_netlist(cell)
                 for cell in CELLS]
    except kit.KitError as error:
        raise ReviewError(str(error)) from error
    cells = "".join(f".include {path}\n" for path in paths)
    header = kit.header(corner, temp)
    if mismatch:
        process = kit.corner(corner)["process"]
        header = header.replace(f" mos_{process}\n", f" mos_{process}_mismatch\n", 1)
    return f"{title}\n{header}{cells}{body}"


def log_values(log, names):
    try:
        return {name: post.log_figure(log, name) for name in names}
    except post.PostError as error:
        raise ReviewError(str(error)) from error


# hold droop: the bias block settles, then powers down with IREF off for 20 us; the step
# is the switches' charge as HOLD opens, the droop what leaks away after it

HELD = ["VBN", "VBNC", "VBP", "VBPC", "VBW", "VCM1", "VCM2"]
DROOP_DOWN_NS = 200
DROOP_SLEEP_NS = 20000


def droop_deck():
    down, stop = DROOP_DOWN_NS, DROOP_DOWN_NS + DROOP_SLEEP_NS
    loads = "\n".join(f"Cw{node.lower()} {node} VSS 20f" for node in HELD)
    measures = "\n".join(
        f"meas tran {node.lower()}_{name} find v({node}) at={at}n"
        for node in HELD
        for name, at in (("before", down - 1), ("opened", down + 100), ("after", stop)))
    droops = "\n".join(
        f"let {node}_step = ({node}_opened - {node}_before) * 1e3\n"
        f'echo "{node}_step_mv = $&{node}_step"\n'
        f"let {node}_droop = ({node}_after - {node}_opened) * 1e3\n"
        f'echo "{node}_droop_mv = $&{node}_droop"' for node in (name.lower() for name in HELD))
    return f"""* bias hold droop
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vrefp VREFP_SOURCE 0 {{vref}}
Rrefp VREFP_SOURCE VREFP 5
Iref VDD IREF pwl(0 10u {down + 20}n 10u {down + 21}n 0)
Vpd PD 0 pwl(0 0 {down}n 0 {down + 0.1}n {{vdd}})
Vhold HOLD 0 pwl(0 {{vdd}} {down}n {{vdd}} {down + 0.1}n 0)
Xbias IREF HOLD PD VBN VBNC VBP VBPC VBW VCM1 VCM2 VREFP VDD VSS bias
{loads}
.control
set num_threads=1
save {' '.join(f'v({node})' for node in HELD)}
tran 1n {stop}n
{measures}
{droops}
.endc
.end
"""


def droop_figures(folder, log, vdd):
    return log_values(log, [f"{node.lower()}_{part}_mv" for node in HELD
                            for part in ("step", "droop")])


# residue out to +-80 mV: the amplifier's range past the end points

def range_deck():
    cycles = [(-0.08 + 0.016 * k, 0.5) for k in range(11)]
    return make_benches.residue_deck(cycles=cycles, title="residue range")


def range_figures(folder, log, vdd):
    rows = measure.residue_file(folder / "residue.txt", vdd)
    figures = measure.residue_bench_figures(rows)
    figures["peak_output"] = max(abs(value) for _, _, value, _ in rows)
    return {name: figures[name] for name in ("gain", "deviation_mv", "peak_output")}


# comparator offset: a slow input ramp through zero, one decision every CLKC edge, 30 seeds

OFFSET_SEEDS = 30
OFFSET_SPAN_MV = 12.0
OFFSET_DECISIONS = 240
OFFSET_EDGE_NS = 8.0
OFFSET_COMMON = 0.6


def offset_deck(seed):
    stop = OFFSET_EDGE_NS * (OFFSET_DECISIONS + 1)
    span = OFFSET_SPAN_MV * 1e-3
    return f"""* comparator offset, seed {seed}
.option seed={seed}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vdiff DIFF 0 pwl(0 {-span} {stop}n {span})
Einp INP 0 vol='{OFFSET_COMMON} + v(DIFF) / 2'
Einn INN 0 vol='{OFFSET_COMMON} - v(DIFF) / 2'
Vclkc CLKC 0 pulse(0 {{vdd}} {OFFSET_EDGE_NS / 2}n 100p 100p {OFFSET_EDGE_NS - 0.1}n {2 * OFFSET_EDGE_NS}n)
Xcomp INP INN CLKC OUTP OUTN RDY VDD VSS comparator
Cload_outp OUTP 0 5f
Cload_outn OUTN 0 5f
Cload_rdy RDY 0 10f
.control
set num_threads=1
save v(DIFF) v(OUTP) v(RDY)
tran 100p {stop}n
wrdata offset.txt v(DIFF) v(OUTP) v(RDY)
.endc
.end
"""


def decision_threshold(columns, vdd):
    """Input at which the decisions turn from low to high, from OUTP read after each RDY edge."""
    time = columns["time"]
    ready = measure.rising_edges(time, columns["rdy"], vdd / 2)
    ready = ready[ready + 0.3e-9 <= time[-1]]
    if ready.size < 10:
        raise ReviewError(f"only {ready.size} decisions in the run")
    high = measure.sample(time, columns["outp"], ready + 0.3e-9) > vdd / 2
    inputs = measure.sample(time, columns["diff"], ready)
    turns = [k for k in range(1, len(high)) if high[k] != high[k - 1]]
    if not turns or high[0] or not high[-1]:
        raise ReviewError("the decisions do not turn from low to high inside the ramp")
    return (inputs[turns[0] - 1] + inputs[turns[-1]]) / 2, len(turns)


def offset_figures(folder, log, vdd):
    columns = measure.read_wrdata(folder / "offset.txt", ["diff", "outp", "rdy"])
    threshold, turns = decision_threshold(columns, vdd)
    return {"offset_mv": threshold * 1e3, "turns": turns}


def spread(results):
    offsets = [figures["offset_mv"] for figures in results]
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    return {"samples": len(offsets), "mean_mv": mean, "sigma_mv": sigma,
            "worst_mv": max(offsets, key=abs)}


# last stage-one step: codes 8 and 9 share bits 3 to 1 and reach each residue with bit 0
# stepping down and up, and bit 0 moves with GO as the control moves it

LAST_STEP_CODES = (8, 9)
LAST_STEP_CYCLES = [(-0.05, 0.5), (0.0, 0.5), (0.05, 0.5)]
STAGE_TWO_LSB = 2.0 / 128


def bit_zero_with_go(deck):
    """Move the edges of bit 0's moving half to GO's edges."""
    go = re.search(r"^Vgo GO 0 pulse\(0 \{vdd\} ([\d.]+)n 100p 100p ([\d.]+)n ([\d.]+)n\)$",
                   deck, re.M)
    if go is None:
        raise ReviewError("the residue deck has no GO pulse")
    pattern = re.compile(r"^(V(?:up|dn)1_0 \w+ 0) pulse\(0 \{vdd\} [^)]*\)$", re.M)
    moved, count = pattern.subn(
        lambda match: f"{match.group(1)} pulse(0 {{vdd}} {go.group(1)}n 100p 100p "
                      f"{go.group(2)}n {go.group(3)}n)", deck)
    if count != 1:
        raise ReviewError(f"expected one moving bit-0 half, found {count}")
    return moved


def last_step_deck(code):
    return bit_zero_with_go(make_benches.residue_deck(
        cycles=LAST_STEP_CYCLES, title=f"residue last step code {code}", code=code))


def last_step_values(folder, log, vdd):
    rows = measure.residue_file(folder / "residue.txt", vdd)
    if len(rows) != len(LAST_STEP_CYCLES):
        raise ReviewError(f"{len(rows)} integrations, expected {len(LAST_STEP_CYCLES)}")
    return {f"value_{res * 1e3:+.0f}mv": value for res, _, value, _ in rows}


def last_step_difference(results):
    """Largest difference between the two codes at one residue, in output LSB, per corner.

    results: [((corner, temp, code), figures)].
    """
    pairs = {}
    for (corner, temp, _), figures in results:
        pairs.setdefault(f"{corner}_{temp}", []).append(figures)
    summary = {}
    for label, pair in pairs.items():
        if len(pair) != 2 or set(pair[0]) != set(pair[1]):
            raise ReviewError(f"{label}: the pair needs two runs over the same residues")
        summary[f"{label}_difference_lsb"] = max(
            abs(pair[0][key] - pair[1][key]) for key in pair[0]) / STAGE_TWO_LSB
    return summary


# trim plates on the rails: every node between a timed node and its trim switch, at three codes

TRIM_CODES = (0, 16, 31)
TRIM_CYCLES = [(-0.0625, 0.5), (0.0625, 0.5)]
TIMED_NODES = {"TIMED1", "TIMED2"}


def trim_nodes(netlist):
    """Nodes of window_gen's MIM capacitors that sit on a timed node's trim plates."""
    nodes = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("X") or fields[3] != "cap_cmim":
            continue
        pair = {fields[1].upper(), fields[2].upper()}
        if pair & TIMED_NODES:
            nodes += sorted(pair - TIMED_NODES - {"VDD", "VSS"})
    if not nodes:
        raise ReviewError("window_gen has no trim plates on TIMED1 or TIMED2")
    return sorted(set(nodes))


def trim_rails_deck(code):
    nodes = trim_nodes((ROOT / "spice" / "window_gen.spice").read_text())
    deck = make_benches.residue_deck(cycles=TRIM_CYCLES, trim_code=code, title=f"trim rails {code}")
    probes = " ".join(f"v(xwindow.{node.lower()})" for node in nodes)
    measures = "\n".join(f"meas tran {node.lower()}_{kind[:3]} {kind[:3]} v(xwindow.{node.lower()})\n"
                         f'echo "{node.lower()}_{kind} = $&{node.lower()}_{kind[:3]}"'
                         for node in nodes for kind in ("minimum", "maximum"))
    if "\nsave " not in deck or "\n.endc" not in deck:
        raise ReviewError("the residue deck has no save line or control block")
    deck = deck.replace("\nsave ", f"\nsave {probes} ", 1)
    return deck.replace("\n.endc", f"\n{measures}\n.endc", 1)


def trim_rails_figures(folder, log, vdd):
    nodes = trim_nodes((ROOT / "spice" / "window_gen.spice").read_text())
    values = log_values(log, [f"{node.lower()}_{kind}" for node in nodes
                              for kind in ("minimum", "maximum")])
    lowest = min(value for name, value in values.items() if name.endswith("_minimum"))
    highest = max(value for name, value in values.items() if name.endswith("_maximum"))
    return {"lowest_v": lowest, "highest_above_vdd_v": highest - vdd}


# near-Nyquist tracking: the whole channel on a sine that moves 31/64 of a cycle per sample

TRACKING_CYCLES = 31 / 64
TRACKING_AMPLITUDE = 0.95     # V differential
TRACKING_WARM_UP = 2
TRACKING_CONVERSIONS = 8
TRACKING_DELAYS = np.arange(-500e-12, 501e-12, 5e-12)   # the bottom plates lag the input


def tracking_deck(variant=None):
    frequency = TRACKING_CYCLES / (make_benches.PERIOD_NS * 1e-9)
    inputs = [(0.0, 0.5)] * (TRACKING_WARM_UP + TRACKING_CONVERSIONS)
    deck = make_benches.conversion_deck("akipipe near-Nyquist tracking run", inputs)
    sources = 0
    for side, sign in (("p", 1), ("n", -1)):
        pattern = re.compile(rf"^Vin{side} VIN{side.upper()}_SOURCE 0 pwl\(.*\)$", re.M)
        deck, count = pattern.subn(
            f"Vin{side} VIN{side.upper()}_SOURCE 0 sin(0.5 {sign * TRACKING_AMPLITUDE / 2} "
            f"{frequency:.6g})", deck)
        sources += count
    if sources != 2:
        raise ReviewError("the conversion deck has no input sources to replace")
    return deck


def tracking_error(rows, delays=TRACKING_DELAYS, time=None, vin=None):
    """Largest code error at the aperture delay that fits best: (error in LSB, delay in s).

    rows: [(t_sample, vin, t_valid, code)]; the input is read again delay after each edge.
    """
    if not rows:
        raise ReviewError("no conversion to judge")
    best = None
    for delay in delays:
        instants = [t_sample + delay for t_sample, *_ in rows]
        levels = measure.sample(time, vin, instants)
        error = max(measure.code_error_lsb(level, code) for level, (*_, code) in zip(levels, rows))
        if best is None or error < best[0]:
            best = (error, float(delay))
    return best


def tracking_figures(folder, log, vdd):
    columns = measure.read_wrdata(folder / "conversions.txt", measure.CONVERSION_COLUMNS)
    rows, _ = measure.conversions(columns, vdd)
    rows = rows[TRACKING_WARM_UP:]
    if len(rows) < TRACKING_CONVERSIONS - 1:
        raise ReviewError(f"{len(rows)} codes after the warm-up, expected {TRACKING_CONVERSIONS}")
    error, delay = tracking_error(rows, time=columns["time"], vin=columns["vin"])
    at_edge = max(measure.code_error_lsb(level, code) for _, level, _, code in rows)
    return {"error_lsb": error, "aperture_delay_ps": delay * 1e12, "error_at_edge_lsb": at_edge,
            "conversions": len(rows)}


# crossed corners: each block's shortest bench where process, supply and passives cross

def residue_figures(folder, log, vdd):
    figures = measure.residue_bench_figures(measure.residue_file(folder / "residue.txt", vdd))
    return {name: figures[name] for name in ("gain", "deviation_mv")}


def cmfb_figures(folder, log, vdd):
    columns = measure.read_wrdata(folder / "loop.txt", ["real", "imag"])
    margin, crossing = measure.phase_margin(columns["time"], columns["real"], columns["imag"])
    return {"phase_margin_deg": margin, "crossing_hz": crossing}


def crossed_runs():
    return [(corner, kit.CROSSED[corner]["temp"], None) for corner in kit.CROSSED]


# name: (deck, figures, [(corner, temp, variant)], summary over [(run, figures)] or None);
# the variant is a mismatch seed for the runs in MISMATCH, else what the deck builder takes
MISMATCH = {"offset"}
SCHEMATIC = {"schematic_gain"}
RUNS = {
    "crossed_residue": (lambda seed: make_benches.residue_deck(), residue_figures,
                        crossed_runs(), None),
    "crossed_cmfb": (lambda seed: (ROOT / "benches" / "cmfb.sp").read_text(), cmfb_figures,
                     crossed_runs(), None),
    "crossed_droop": (lambda seed: droop_deck(), droop_figures, crossed_runs(), None),
    "trim_rails": (trim_rails_deck, trim_rails_figures,
                   [(corner, temp, code) for corner, temp in (("slow", -40), ("fast", 85))
                    for code in TRIM_CODES], None),
    "tracking": (tracking_deck, tracking_figures, [("slow", -40, None)], None),
    "schematic_gain": (lambda seed: make_benches.residue_deck(), residue_figures,
                       [(corner, temp, None) for corner in ("typical", "slow", "fast")
                        for temp in (-40, 27, 85)], None),
    "last_step": (last_step_deck, last_step_values,
                  [(corner, temp, code) for corner, temp in (("typical", 27), ("slow", -40))
                   for code in LAST_STEP_CODES], last_step_difference),
    "droop": (lambda seed: droop_deck(), droop_figures,
              [("fast", 85, None), ("typical", 27, None)], None),
    "range": (lambda seed: range_deck(), range_figures,
              [("slow", -40, None), ("slow", 27, None), ("slow", 85, None)], None),
    "offset": (offset_deck, offset_figures,
               [("typical", 27, seed) for seed in range(1, OFFSET_SEEDS + 1)],
               lambda results: spread([figures for _, figures in results])),
}


def run_one(name, corner, temp, variant, out):
    build, figures, _, _ = RUNS[name]
    label = f"{corner}_{temp}" + ("" if variant is None else f"_{variant}")
    folder = out / name / label
    deck = localise(build(variant), corner, temp, mismatch=name in MISMATCH,
                    schematic=name in SCHEMATIC)
    log = kit.run_ngspice(deck, folder)
    return figures(folder, log, kit.corner(corner)["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", choices=sorted(RUNS))
    parser.add_argument("--out", default=str(ROOT / "build" / "review"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    jobs = [(name, *job) for name in args.runs for job in RUNS[name][2]]
    status = 0
    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(run_one, *job, out): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, corner, temp, variant = futures[future]
            try:
                results[futures[future]] = future.result()
            except (kit.KitError, measure.MeasureError, ReviewError) as error:
                print(f"review: {name} at {corner} {temp} C ({variant}): {error}", file=sys.stderr)
                status = 1
    for name in args.runs:
        _, _, runs, summary = RUNS[name]
        lines = []
        for corner, temp, variant in runs:
            label = f"{corner} {temp} C" + ("" if variant is None else f" ({variant})")
            figures = results.get((name, corner, temp, variant))
            if figures is None:
                lines.append(f"{label}: no result")
                continue
            lines += [f"{label}: {key} = {value:.6g}" for key, value in figures.items()]
        if summary is not None:
            done = [(run, results[(name, *run)]) for run in runs if (name, *run) in results]
            if len(done) == len(runs):
                try:
                    lines += [f"all: {key} = {value:.6g}" for key, value in summary(done).items()]
                except ReviewError as error:
                    lines.append(f"all: {error}")
                    status = 1
            else:
                lines.append(f"all: {len(runs) - len(done)} of {len(runs)} runs gave no result")
        text = "\n".join(lines) + "\n"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{name}.txt").write_text(text)
        print(f"== {name}\n{text}", end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
