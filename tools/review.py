#!/usr/bin/env python3
"""Runs that no locked row needs, kept for the design review: each prints its figures and
writes them to build/review/NAME.txt."""

import argparse
import concurrent.futures
import pathlib
import sys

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


def localise(deck, corner, temp, mismatch=False):
    """Corner header and every block netlist, with the project's paths made absolute."""
    deck = (deck.replace("$ROOT", str(ROOT))
            .replace(".include spice/", f".include {ROOT}/spice/")
            .replace(".include benches/", f".include {ROOT}/benches/"))
    title, body = deck.split("\n", 1)
    cells = "".join(f".include {ROOT}/spice/{cell}.spice\n" for cell in CELLS)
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
    columns = measure.read_wrdata(folder / "residue.txt", ["strobe", "residue", "common", "output"])
    rows = measure.residue_samples(columns, vdd)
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


# name: (deck, figures, [(corner, temp, seed)], summary over the runs or None)
RUNS = {
    "droop": (lambda seed: droop_deck(), droop_figures,
              [("fast", 85, None), ("typical", 27, None)], None),
    "range": (lambda seed: range_deck(), range_figures,
              [("slow", -40, None), ("slow", 27, None), ("slow", 85, None)], None),
    "offset": (offset_deck, offset_figures,
               [("typical", 27, seed) for seed in range(1, OFFSET_SEEDS + 1)], spread),
}


def run_one(name, corner, temp, seed, out):
    build, figures, _, _ = RUNS[name]
    label = f"{corner}_{temp}" + ("" if seed is None else f"_seed{seed}")
    folder = out / name / label
    deck = localise(build(seed), corner, temp, mismatch=seed is not None)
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
            name, corner, temp, seed = futures[future]
            try:
                results[futures[future]] = future.result()
            except (kit.KitError, measure.MeasureError, ReviewError) as error:
                print(f"review: {name} at {corner} {temp} C seed {seed}: {error}", file=sys.stderr)
                status = 1
    for name in args.runs:
        _, _, runs, summary = RUNS[name]
        lines = []
        for corner, temp, seed in runs:
            label = f"{corner} {temp} C" + ("" if seed is None else f" seed {seed}")
            figures = results.get((name, corner, temp, seed))
            if figures is None:
                lines.append(f"{label}: no result")
                continue
            lines += [f"{label}: {key} = {value:.6g}" for key, value in figures.items()]
        if summary is not None:
            done = [results[(name, *run)] for run in runs if (name, *run) in results]
            if len(done) == len(runs):
                lines += [f"all: {key} = {value:.6g}" for key, value in summary(done).items()]
            else:
                lines.append(f"all: {len(runs) - len(done)} of {len(runs)} runs gave no result")
        text = "\n".join(lines) + "\n"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{name}.txt").write_text(text)
        print(f"== {name}\n{text}", end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
