#!/usr/bin/env python3
"""The 64-step ramp in segments run side by side, and the tolerance check of one segment."""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import make_benches  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "rtl" / "akipipe_ctrl_cosim"
CELLS = ["sample_switch", "cdac1", "comparator", "residue_amp", "window_gen", "cdac2", "bias"]

# The ramp prints only codes, at the channel benches' tolerance, which the tolerance check sets
# against a 1e-5 reference. There 1e-3 moved a code at typical and at slow, and on a later
# netlist lost four DVALID pulses at fast. The trapezoidal method runs a segment in 0.7 of gear's
# time; it moves DVALID by up to 0.4 ns, which no ramp figure reads.
RELTOL = make_benches.CHANNEL_RELTOL
METHOD = "trap"
JOBS = 4                      # ngspice processes at once
REFERENCE_RELTOL = 1e-5
COMPARE_SEGMENT = 2
COMPARE_CORNERS = ("typical", "slow", "fast")

ERROR_LINE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"timestep too small|unable to open|interrupted due to error|"
                        r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
                        r"message: .*(failed to|cannot open|mismatched)|"
                        r"^too (few|many) parameters for subcircuit", re.IGNORECASE)


class RampError(RuntimeError):
    pass


@dataclasses.dataclass
class Segment:
    name: str
    folder: pathlib.Path
    deck: str
    steps: int
    vdd: float
    cpu_s: float = 0.0
    failure: str = ""
    rows: list = dataclasses.field(default_factory=list)


# decks

def segment_deck(index, inputs, header, netlist, reltol, method=METHOD):
    """One segment's channel deck, with the corner's header and the cells ahead of the channel."""
    deck = make_benches.conversion_deck(
        f"akipipe ramp segment {index}", inputs, root=ROOT, cosim="./akipipe_ctrl_cosim",
        reltol=reltol, method=method)
    title, body = deck.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def segments(header, netlist, folder, vdd, reltol, only=None, method=METHOD):
    parts = make_benches.ramp_segments()
    chosen = range(len(parts)) if only is None else only
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    return [Segment(f"segment_{index}", pathlib.Path(folder).resolve() / f"segment_{index}",
                    segment_deck(index, parts[index], header, netlist, reltol, method),
                    make_benches.RAMP_STEPS // len(parts), vdd)
            for index in chosen]


# runs

def run_segment(segment, spiceinit=None):
    """Run one deck in its own folder; CPU seconds come from the process's own rusage."""
    folder = segment.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ramp.sp").write_text(segment.deck)
    (folder / "conversions.txt").unlink(missing_ok=True)

    # ngspice lowers the case of a path in sim_args, so the control is linked into the folder
    link = folder / "akipipe_ctrl_cosim"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM)

    environment = dict(os.environ)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
        environment.pop("SPICE_USERINIT_DIR", None)
    try:
        with open(folder / "ramp.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "ramp.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        segment.failure = f"ngspice did not start ({error})"
        return segment
    segment.cpu_s = usage.ru_utime + usage.ru_stime

    text = (folder / "ramp.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if process.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit code {process.returncode}"
        segment.failure = f"ngspice failed ({cause}); see {folder / 'ramp.log'}"
        return segment
    try:
        segment.rows = segment_rows(folder / "conversions.txt", segment.vdd, segment.steps)
    except measure.MeasureError as error:
        segment.failure = str(error)
    return segment


def run_all(parts, jobs, spiceinit=None):
    if jobs < 1:
        raise RampError("at least one ngspice process must run")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda part: run_segment(part, spiceinit), parts))


# codes

def segment_rows(path, vdd, steps):
    """The segment's conversions after its warm-up: [(t_sample, vin, t_valid, code)]."""
    if not pathlib.Path(path).is_file():
        raise measure.MeasureError(f"{path}: no codes written")
    columns = measure.read_wrdata(path, measure.CONVERSION_COLUMNS)
    rows, edges = measure.sampled_rows(columns, vdd, make_benches.RAMP_WARM_UP)
    measure.check_every_sample(rows, edges, make_benches.RAMP_WARM_UP)
    if len(rows) != steps:
        raise measure.MeasureError(f"{path}: {len(rows)} codes after the warm-up, expected {steps}")
    return rows


def merged_error(parts):
    """Largest code error over every segment, and the merged rows in input order."""
    failed = [part for part in parts if part.failure]
    if failed:
        raise RampError("; ".join(f"{part.name}: {part.failure}" for part in failed))
    rows = sorted((row for part in parts for row in part.rows), key=lambda row: row[1])
    if not rows:
        raise RampError("no segment printed a code")
    return max(measure.code_error_lsb(vin, code) for _, vin, _, code in rows), rows


def print_cpu(parts):
    for part in parts:
        state = "failed" if part.failure else "done"
        print(f"* {part.name} {state}, cpu {part.cpu_s:.1f} s")
    print(f"* segments' cpu total {sum(part.cpu_s for part in parts):.1f} s")


# sign-off bench

def bench_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RampError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def bench(jobs):
    env = bench_environment()
    if not COSIM.is_file():
        raise RampError(f"{COSIM} is missing; run make cosim")
    parts = segments(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                     float(env["SIGNOFF_VDD"]), RELTOL)
    parts = run_all(parts, jobs)
    print_cpu(parts)
    error, rows = merged_error(parts)
    for _, vin, _, code in rows:
        print(f"* {measure.conversion_line(vin, code)}")
    print(f"* reltol {RELTOL:g}, method {METHOD}, {len(parts)} segments, {jobs} at a time")
    print(f"cpu_s = {sum(part.cpu_s for part in parts):.1f}")
    print(f"error_lsb = {error:.6g}")


# tolerance check

def compare(out, jobs, segment=COMPARE_SEGMENT, corners=COMPARE_CORNERS, low=RELTOL,
            reference=REFERENCE_RELTOL):
    """One segment at the reference tolerance with gear and at the low one with the bench's
    method, at each corner, code by code."""
    if not COSIM.is_file():
        raise RampError(f"{COSIM} is missing; run make cosim")
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # the cells are read once, so a block edited during the runs cannot split them
    netlist = out / "cells.spice"
    try:
        paths = [kit.cell_netlist(cell) for cell in CELLS]
    except kit.KitError as error:
        raise RampError(str(error)) from error
    netlist.write_text("".join(path.read_text() for path in paths))

    runs = {}
    for reltol, method in ((reference, None), (low, METHOD)):
        for corner in corners:
            header = out / f"header_{corner}.spice"
            header.write_text(kit.header(corner))
            (part,) = segments(header, netlist, out / f"{corner}_{reltol:g}",
                               kit.corner(corner)["vdd"], reltol, only=[segment], method=method)
            runs[corner, reltol] = part
    done = run_all(list(runs.values()), jobs, kit.spiceinit())
    runs = dict(zip(runs, done))

    lines, equal = [], True
    for corner in corners:
        first, second = runs[corner, reference], runs[corner, low]
        lines.append(f"{corner}: reltol {reference:g} gear cpu {first.cpu_s:.1f} s, "
                     f"reltol {low:g} {METHOD} cpu {second.cpu_s:.1f} s")
        for part in (first, second):
            if part.failure:
                lines.append(f"  {part.folder.parent.name}: {part.failure}")
                equal = False
        if first.failure or second.failure:
            continue
        lines.append(f"  {'vin (V)':>9}  {reference:>6g}  {low:>6g}  difference")
        for (_, vin, _, code), (_, _, _, other) in zip(first.rows, second.rows):
            lines.append(f"  {vin:+9.5f}  {code:6d}  {other:6d}  {other - code:+d}")
        same = [row[3] for row in first.rows] == [row[3] for row in second.rows]
        equal &= same
        lines.append(f"  codes {'equal' if same else 'differ'}")
    lines.append(f"reltol {low:g} with {METHOD} {'keeps' if equal else 'does not keep'} the "
                 f"reference codes at {', '.join(corners)}")
    text = "\n".join(lines) + "\n"
    (out / "summary.txt").write_text(f"* Written by tools/ramp.py compare\n{text}")
    print(text, end="")
    failed = [part for part in runs.values() if part.failure]
    if failed:
        raise RampError(f"{len(failed)} of {len(runs)} runs failed")
    return equal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int,
                        help=f"ngspice processes at once (RAMP_JOBS, else {JOBS})")
    sub = parser.add_subparsers(dest="command")
    check = sub.add_parser("compare", help="one segment at two tolerances, at each corner")
    check.add_argument("--out", default="build/reltol")
    check.add_argument("--segment", type=int, default=COMPARE_SEGMENT)
    check.add_argument("--candidate", type=float, default=RELTOL,
                       help=f"tolerance set against the reference (else {RELTOL:g})")
    args = parser.parse_args(argv)
    try:
        if args.jobs is None:
            text = os.environ.get("RAMP_JOBS", str(JOBS))
            if not text.isdigit():
                raise RampError(f"RAMP_JOBS is {text!r}, not a count of processes")
            args.jobs = int(text)
        if args.command == "compare":
            if not 0 <= args.segment < make_benches.RAMP_SEGMENTS:
                raise RampError(f"segment {args.segment} is not one of 0 to "
                                f"{make_benches.RAMP_SEGMENTS - 1}")
            if not REFERENCE_RELTOL < args.candidate < 0.1:
                raise RampError(f"candidate reltol {args.candidate:g} is not above the reference "
                                f"{REFERENCE_RELTOL:g} and below 0.1")
            compare(args.out, args.jobs, args.segment, low=args.candidate)
        else:
            bench(args.jobs)
    except (RampError, kit.KitError, measure.MeasureError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
