#!/usr/bin/env python3
"""Trim search at one corner: the code whose residue gain is nearest 8, against the committed one.

Runs under signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD come from the environment.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import make_benches  # noqa: E402
import measure  # noqa: E402

TARGET_GAIN = 8.0
CODES = 32
COMMITTED = pathlib.Path(__file__).resolve().parents[1] / "benches" / "trim_code.inc"


def committed_code():
    match = re.search(r"trim_code\s*=\s*(\d+)", COMMITTED.read_text())
    if not match:
        raise measure.MeasureError(f"{COMMITTED} has no trim_code")
    return int(match.group(1))


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def gain_at(code, env):
    # The residue bench's own integrations: consecutive integrations are not independent, and
    # three points read 0.3% above the bench at typical.
    deck = make_benches.residue_deck(trim_code=code)
    title, body = deck.split("\n", 1)
    deck = (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"{body}")
    folder = pathlib.Path(env["SIGNOFF_DIR"]) / f"code_{code:02d}"
    kit.run_ngspice(deck, folder, name="residue.sp")
    columns = measure.read_wrdata(folder / "residue.txt", ["strobe", "residue", "common", "output"])
    rows = measure.residue_samples(columns, float(env["SIGNOFF_VDD"]))
    gain = measure.residue_bench_figures(rows)["gain"]
    print(f"* code {code:2d} gain {gain:.5f}")
    return gain


def search(gain_of):
    """Bisection on a gain that moves one way with the code, then the nearer neighbour."""
    cache = {}

    def gain(code):
        if code not in cache:
            cache[code] = gain_of(code)
        return cache[code]

    low, high = 0, CODES - 1
    rising = gain(high) > gain(low)
    while high - low > 1:
        middle = (low + high) // 2
        above = gain(middle) > TARGET_GAIN
        if above == rising:
            high = middle
        else:
            low = middle
    return min((low, high), key=lambda code: abs(gain(code) - TARGET_GAIN)), cache


def main():
    try:
        env = environment()
        committed = committed_code()
        best, _ = search(lambda code: gain_at(code, env))
    except (measure.MeasureError, kit.KitError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"* best code {best}, committed code {committed}")
    print(f"offset_codes = {abs(best - committed)}")
    print(f"best_code = {best}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
