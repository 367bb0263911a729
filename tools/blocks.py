#!/usr/bin/env python3
"""Block runs of the residue amplifier and its window at the nine corner and temperature points."""

import argparse
import concurrent.futures
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import review  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
TEMPERATURES = [-40, 27, 85]
WORKERS = 3
FIGURE = re.compile(r"^[ \t]*([a-z_][a-z0-9_]*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)[ \t]*$", re.M)


class BlockError(RuntimeError):
    pass


def points():
    return [(corner, temp) for corner in kit.CORNERS for temp in TEMPERATURES]


def figures(log, names):
    """The named 'name = number' lines of an ngspice log; a missing name is an error."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name.lower(), float(value))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no figure for {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def deck_text(bench, seed=None):
    path = DECKS / f"{bench}.sp"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    text = path.read_text()
    if seed is not None:
        title, body = text.split("\n", 1)
        text = f"{title}\n.option seed={seed}\n{body}"
    return text


def run(bench, names, corner, temp, out, seed=None, cells=None):
    mismatch = seed is not None
    deck = review.localise(deck_text(bench, seed), corner, temp, mismatch=mismatch, schematic=True)
    if cells is not None:
        for path in sorted(pathlib.Path(cells).glob("*.spice")):
            deck = deck.replace(f".include {ROOT}/spice/{path.name}\n",
                                f".include {path.resolve()}\n")
    if mismatch:
        resistors = f" res_{kit.corner(corner)['res']}\n"
        deck = deck.replace(resistors, resistors.replace("\n", "_mismatch\n"), 1)
    tag = f"seed{seed}" if mismatch else f"{corner}_{temp}"
    log = kit.run_ngspice(deck, pathlib.Path(out) / f"{bench}_{tag}")
    return figures(log, names)


def sweep(bench, names, out, jobs, cells=None):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = {point: pool.submit(run, bench, names, *point, out, None, cells)
                   for point in points()}
        return {point: job.result() for point, job in results.items()}


def mismatch(bench, names, out, jobs, seeds, cells=None):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = {seed: pool.submit(run, bench, names, "typical", 27, out, seed, cells)
                   for seed in seeds}
        return {seed: job.result() for seed, job in results.items()}


def drift(values, reference):
    """Per cent drift of each value against the reference point's."""
    base = values[reference]
    if base == 0:
        raise BlockError("the reference value is zero")
    return {key: 100 * (value / base - 1) for key, value in values.items()}


def spread(values):
    if len(values) < 2:
        raise BlockError("a spread needs two samples or more")
    mean = statistics.fmean(values)
    return {"mean": mean, "sigma": statistics.stdev(values),
            "low": min(values), "high": max(values)}


BENCHES = {
    "window": ["window_ns", "trip_difference_mv", "idiff", "istarve", "vx", "vxn", "supply"],
    "gm": ["gm_amplifier", "gm_pair", "gm_replica"],
    "swing": ["gm_centre", "swing_high", "swing_low"],
    "cap": [f"{node}_ff_at_{tenths}" for tenths in (2, 4, 6, 8, 10)
            for node in ("timed1", "timed2", "array")],
    "comparator_input": ["cdiff_ff", "ccm_ff"],
    "comparator_timeout": ["expiry_ns"],
    "comparator_decision": ["power_uw"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", default="build/blocks")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--seeds", type=int, default=0,
                        help="mismatch samples at typical with seeds 1 to N instead of the nine points")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cells", help="folder of block netlists to use in place of spice/")
    args = parser.parse_args(argv)
    names = BENCHES[args.bench]
    try:
        if args.seeds:
            results = mismatch(args.bench, names, args.out, args.jobs, range(1, args.seeds + 1),
                               args.cells)
            for seed, values in results.items():
                print(f"seed {seed}: " + ", ".join(f"{k} = {v:.6g}" for k, v in values.items()))
            for name in names:
                summary = spread([values[name] for values in results.values()])
                print(f"{name}: " + ", ".join(f"{k} = {v:.6g}" for k, v in summary.items()))
        elif args.corner:
            temp = args.temp if args.temp is not None else kit.corner(args.corner)["temp"]
            values = run(args.bench, names, args.corner, temp, args.out, None, args.cells)
            print(", ".join(f"{k} = {v:.6g}" for k, v in values.items()))
        else:
            results = sweep(args.bench, names, args.out, args.jobs, args.cells)
            for point, values in results.items():
                print(f"{point[0]} {point[1]} C: " + ", ".join(f"{k} = {v:.6g}" for k, v in values.items()))
    except (BlockError, kit.KitError, review.ReviewError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
