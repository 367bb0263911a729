#!/usr/bin/env python3
"""Trim search at one corner: the code whose residue gain is nearest 8, against the committed one.

Runs under signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD come from the environment.
"""

import concurrent.futures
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
    rows = measure.residue_file(folder / "residue.txt", float(env["SIGNOFF_VDD"]))
    gain = measure.residue_bench_figures(rows)["gain"]
    print(f"* code {code:2d} gain {gain:.5f}")
    return gain


def search(gains_of, start):
    """From the committed code outwards: the code whose gain is nearest 8, once both of its
    neighbours have been run. gains_of takes a list of codes and returns their gains, so the
    codes of one step can run side by side. The gain must move one way with the code."""
    cache = {}

    def evaluate(codes):
        todo = [code for code in codes if 0 <= code < CODES and code not in cache]
        if todo:
            cache.update(zip(todo, gains_of(todo)))

    evaluate([start - 1, start, start + 1])
    while True:
        best = min(sorted(cache), key=lambda code: abs(cache[code] - TARGET_GAIN))
        missing = [code for code in (best - 1, best + 1) if 0 <= code < CODES and code not in cache]
        if not missing:
            return best, cache
        evaluate(missing)


def gains_at(codes, env):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(codes)) as pool:
        return list(pool.map(lambda code: gain_at(code, env), codes))


def main():
    try:
        env = environment()
        committed = committed_code()
        best, _ = search(lambda codes: gains_at(codes, env), committed)
    except (measure.MeasureError, kit.KitError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"* best code {best}, committed code {committed}")
    print(f"offset_codes = {abs(best - committed)}")
    print(f"best_code = {best}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
