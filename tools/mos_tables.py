#!/usr/bin/env python3
"""gm/ID, off-current and inverter-delay tables of sg13_lv devices from ngspice sweeps.

  mos_tables.py --out build/tables                 build every table at every corner
  mos_tables.py lookup nmos 0.5 15 [--corner slow]  current density and more at a gm/ID
  mos_tables.py --out build/tables only gmratio mismatch  the pair-ratio and mismatch tables
"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
SWEEP_WIDTH_UM = 10.0
VGS_STEP = 0.01
INVERTER_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
LOADS_FF = [5, 10, 20, 50, 100]
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
OP = ["ids", "gm", "gds", "cgg", "vth"]


def gmid_deck(device, length, corner):
    vdd = kit.corner(corner)["vdd"]
    sign = 1 if device == "nmos" else -1
    probe = f"@n.xm1.n{DEVICES[device]}"
    saves = " ".join(f"{probe}[{name}]" for name in OP)
    return (f"* {device} gm/ID sweep\n{kit.header(corner)}"
            f"VD d 0 {sign * vdd / 2}\nVG g 0 0\n"
            f"XM1 d g 0 0 {DEVICES[device]} w={SWEEP_WIDTH_UM}u l={length}u\n"
            f".control\nsave {saves}\n"
            f"dc VG 0 {sign * vdd} {sign * VGS_STEP}\nwrdata sweep.txt {saves}\n.endc\n.end\n")


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise kit.KitError(f"{path}: expected {2 * count} columns, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def gmid_rows(device, length, corner, folder):
    run = folder / f"gmid_{device}_{length}_{corner}"
    kit.run_ngspice(gmid_deck(device, length, corner), run)
    vgs, (ids, gm, gds, cgg, vth) = read_columns(run / "sweep.txt", len(OP))
    rows = []
    for k in range(len(vgs)):
        current = abs(ids[k])
        if current <= 0 or gm[k] <= 0:
            continue
        rows.append({
            "device": device, "l_um": length, "vgs": round(abs(vgs[k]), 4),
            "id_per_um": current / SWEEP_WIDTH_UM, "gm_id": gm[k] / current,
            "gm_gds": gm[k] / gds[k] if gds[k] > 0 else math.inf,
            "ft_ghz": gm[k] / (2 * math.pi * abs(cgg[k])) / 1e9 if cgg[k] else 0.0,
            "vth": abs(vth[k]),
        })
    return rows


def off_rows(corner, folder):
    vdd = kit.corner(corner)["vdd"]
    rows = []
    for device, model in DEVICES.items():
        sign = 1 if device == "nmos" else -1
        lines = [f"* {device} off current\n{kit.header(corner)}", f"VD d 0 {sign * vdd}"]
        for index, length in enumerate(LENGTHS_UM):
            lines.append(f"VS{index} s{index} 0 0")
            lines.append(f"XM{index} d 0 s{index} 0 {model} w={SWEEP_WIDTH_UM}u l={length}u")
        probes = " ".join(f"i(VS{index})" for index in range(len(LENGTHS_UM)))
        lines.append(f".control\nop\nwrdata off.txt {probes}\n.endc\n.end\n")
        run = folder / f"off_{device}_{corner}"
        kit.run_ngspice("\n".join(lines), run)
        _, currents = read_columns(run / "off.txt", len(LENGTHS_UM))
        for length, current in zip(LENGTHS_UM, currents):
            rows.append({"device": device, "l_um": length,
                         "ioff_na_per_um": abs(float(current[0])) / SWEEP_WIDTH_UM * 1e9})
    return rows


def delay_rows(corner, folder):
    vdd = kit.corner(corner)["vdd"]
    rows = []
    for width in INVERTER_WIDTHS_UM:
        lines = [f"* inverter delay\n{kit.header(corner)}", f"VDD vdd 0 {vdd}",
                 f"VIN in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)"]
        for index, load in enumerate(LOADS_FF):
            lines.append(f"XP{index} out{index} in vdd vdd sg13_lv_pmos w={2 * width}u l=0.13u")
            lines.append(f"XN{index} out{index} in 0 0 sg13_lv_nmos w={width}u l=0.13u")
            lines.append(f"CL{index} out{index} 0 {load}f")
        lines.append(".control\ntran 1p 4.4n")
        for index in range(len(LOADS_FF)):
            lines.append(f"meas tran fall{index} trig v(in) val={vdd / 2} rise=1 "
                         f"targ v(out{index}) val={vdd / 2} fall=1")
            lines.append(f"meas tran rise{index} trig v(in) val={vdd / 2} fall=1 "
                         f"targ v(out{index}) val={vdd / 2} rise=1")
        lines.append(".endc\n.end\n")
        run = folder / f"delay_{width}_{corner}"
        log = kit.run_ngspice("\n".join(lines), run)
        values = parse_measures(log)
        for index, load in enumerate(LOADS_FF):
            fall, rise = values[f"fall{index}"], values[f"rise{index}"]
            rows.append({"wn_um": width, "wp_um": 2 * width, "load_ff": load,
                         "tphl_ps": fall * 1e12, "tplh_ps": rise * 1e12,
                         "tpd_ps": (fall + rise) / 2 * 1e12})
    return rows


def parse_measures(log):
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip().isidentifier():
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                continue
    return values


def write_csv(path, rows):
    if not rows:
        raise kit.KitError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def build(out):
    out = pathlib.Path(out)
    runs = out / "runs"
    for corner in kit.CORNERS:
        rows = []
        for device in DEVICES:
            for length in LENGTHS_UM:
                rows.extend(gmid_rows(device, length, corner, runs))
        write_csv(out / f"gmid_{corner}.csv", rows)
        write_csv(out / f"off_{corner}.csv", off_rows(corner, runs))
        write_csv(out / f"delay_{corner}.csv", delay_rows(corner, runs))
        print(f"tables for {corner} in {out}")
    build_ratio(out, runs)
    build_mismatch(out, runs)


# gm of pair devices at fixed current over the nine corner and temperature points

TEMPERATURES = [-40, 27, 85]
PAIR_SOURCE = 0.25
PAIR_HEADROOM = 0.25
RATIO_VGS_STEP = 0.002
WORKERS = 3

# (name, length um, total width um, current per um of width); every device has 1 um fingers.
# The amplifier candidates run near 2 uA/um at 0.3 um; each replica keeps the same
# inversion level, so its current per um scales as 1/L.
PAIR_DEVICES = [
    ("amp_l0.3_j2", 0.3, 10, 2.0),
    ("amp_l0.3_j1", 0.3, 10, 1.0),
    ("amp_l0.5_j1.2", 0.5, 10, 1.2),
    ("rep_l0.5_j1.2", 0.5, 10, 1.2),
    ("rep_l1_j0.6", 1.0, 10, 0.6),
    ("rep_l2_j0.3", 2.0, 10, 0.3),
    ("rep_l3_j0.2", 3.0, 10, 0.2),
    ("rep_l1_j0.3", 1.0, 10, 0.3),
    ("rep_l2_j0.15", 2.0, 10, 0.15),
    ("rep_l3_j0.1", 3.0, 10, 0.1),
    ("amp_l0.3_j4", 0.3, 10, 4.0),
    ("rep_l1_j1.2", 1.0, 10, 1.2),
    ("rep_l2_j0.6", 2.0, 10, 0.6),
    ("amp_l0.5_j3", 0.5, 10, 3.0),
    ("rep_l2_j0.75", 2.0, 10, 0.75),
    ("amp_l0.5_j6", 0.5, 10, 6.0),
    ("rep_l2_j1.5", 2.0, 10, 1.5),
    ("rep_l1_j3", 1.0, 10, 3.0),
    ("amp_l0.5_j3.75", 0.5, 10, 3.75),
    ("rep_l2_j0.94", 2.0, 10, 0.9375),
]
PAIRINGS = [
    ("amp_l0.3_j2", "rep_l1_j0.6"), ("amp_l0.3_j2", "rep_l2_j0.3"),
    ("amp_l0.3_j2", "rep_l3_j0.2"), ("amp_l0.3_j2", "amp_l0.3_j2"),
    ("amp_l0.3_j1", "rep_l1_j0.3"), ("amp_l0.3_j1", "rep_l2_j0.15"),
    ("amp_l0.3_j1", "rep_l3_j0.1"),
    ("amp_l0.5_j1.2", "rep_l0.5_j1.2"), ("amp_l0.5_j1.2", "rep_l1_j0.6"),
    ("amp_l0.5_j1.2", "rep_l2_j0.3"),
    ("amp_l0.3_j4", "rep_l1_j1.2"), ("amp_l0.3_j4", "rep_l2_j0.6"),
    ("amp_l0.5_j3", "rep_l2_j0.75"), ("amp_l0.5_j6", "rep_l2_j1.5"),
    ("amp_l0.5_j6", "rep_l1_j3"), ("amp_l0.5_j3.75", "rep_l2_j0.94"),
]
GAIN_SHARE = 0.008


def points():
    return [(corner, temp) for corner in kit.CORNERS for temp in TEMPERATURES]


def pair_deck(corner, temp):
    vdd = kit.corner(corner)["vdd"]
    lines = [f"* pair gm at fixed current, {corner} {temp} C\n{kit.header(corner, temp)}",
             f"VS s 0 {PAIR_SOURCE}", f"VG g 0 {PAIR_SOURCE}"]
    for index, (_, length, width, _) in enumerate(PAIR_DEVICES):
        lines.append(f"VD{index} d{index} 0 {vdd - PAIR_HEADROOM}")
        lines.append(f"XM{index} d{index} g s 0 sg13_lv_nmos w={width}u l={length}u ng={int(width)}")
    probes = " ".join(f"i(VD{index})" for index in range(len(PAIR_DEVICES)))
    lines.append(f".control\ndc VG {PAIR_SOURCE} {vdd} {RATIO_VGS_STEP}\n"
                 f"wrdata pair.txt {probes}\n.endc\n.end\n")
    return "\n".join(lines)


def gm_at_current(vgs, current, target):
    """gm where the drain current crosses target, from the swept transfer curve."""
    if not current[0] < target < current[-1]:
        raise kit.KitError(f"target current {target:.3g} A outside the sweep "
                           f"({current[0]:.3g} to {current[-1]:.3g} A)")
    gm = np.gradient(current, vgs)
    return float(np.interp(target, current, gm))


def pair_gm(corner, temp, folder):
    run = folder / f"pair_{corner}_{temp}"
    kit.run_ngspice(pair_deck(corner, temp), run)
    data = np.loadtxt(run / "pair.txt", ndmin=2)
    if data.shape[1] != 2 * len(PAIR_DEVICES):
        raise kit.KitError(f"{run}/pair.txt: expected {2 * len(PAIR_DEVICES)} columns, "
                           f"got {data.shape[1]}")
    vgs = data[:, 0]
    values = {}
    for index, (name, _, width, density) in enumerate(PAIR_DEVICES):
        current = -data[:, 2 * index + 1]
        target = width * density * 1e-6
        values[name] = gm_at_current(vgs, current, target) / target
    return values


def ratio_rows(gm_over_id):
    """Drift of each pairing's gm/ID ratio against its value at typical, 27 C."""
    rows = []
    for amplifier, replica in PAIRINGS:
        reference = gm_over_id[("typical", 27)][amplifier] / gm_over_id[("typical", 27)][replica]
        drifts = []
        for corner, temp in points():
            ratio = gm_over_id[(corner, temp)][amplifier] / gm_over_id[(corner, temp)][replica]
            drift = ratio / reference - 1
            drifts.append(drift)
            rows.append({"amplifier": amplifier, "replica": replica, "corner": corner,
                         "temp": temp, "vdd": kit.corner(corner)["vdd"],
                         "gm_id_amplifier": gm_over_id[(corner, temp)][amplifier],
                         "gm_id_replica": gm_over_id[(corner, temp)][replica],
                         "ratio": ratio, "drift_pct": 100 * drift})
    return rows


def ratio_summary(rows):
    summary = []
    for amplifier, replica in PAIRINGS:
        drifts = [row["drift_pct"] for row in rows
                  if row["amplifier"] == amplifier and row["replica"] == replica]
        if len(drifts) != len(points()):
            raise kit.KitError(f"{amplifier} against {replica}: {len(drifts)} points")
        worst = max(abs(value) for value in drifts)
        summary.append({"amplifier": amplifier, "replica": replica,
                        "drift_min_pct": min(drifts), "drift_max_pct": max(drifts),
                        "gm_r_half_min": max(0.0, worst / (100 * GAIN_SHARE) - 1)})
    return summary


def build_ratio(out, runs, jobs=WORKERS):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        jobs = {point: pool.submit(pair_gm, *point, runs) for point in points()}
        gm_over_id = {point: job.result() for point, job in jobs.items()}
    rows = ratio_rows(gm_over_id)
    write_csv(out / "gm_ratio.csv", rows)
    summary = ratio_summary(rows)
    write_csv(out / "gm_ratio_summary.csv", summary)
    for row in summary:
        print(f"{row['amplifier']} / {row['replica']}: drift {row['drift_min_pct']:+.2f}% "
              f"to {row['drift_max_pct']:+.2f}%, gm*R/2 >= {row['gm_r_half_min']:.1f}")


# one-sigma mismatch from the kit's mismatch models, fixed seeds

MISMATCH_SEEDS = 30
# (kind, width um, length um, fingers, current per um or volts across)
MISMATCH_DEVICES = [
    ("nmos", 12, 0.3, 12, 2.0),
    ("nmos", 40, 0.5, 40, 3.75),
    ("nmos", 32, 2.0, 32, 0.94),
    ("nmos", 15, 1.0, 15, 2.0),
    ("nmos", 56, 4.0, 56, 0.54),
    ("nmos", 9, 2.0, 9, 1.17),
    ("nmos", 30, 2.0, 30, 1.17),
    ("pmos", 128, 4.0, 64, 0.2),
    ("pmos", 64, 4.0, 32, 0.33),
    ("pmos", 32, 4.0, 16, 0.33),
    ("pmos", 6, 2.0, 6, 1.75),
    ("pmos", 20, 2.0, 20, 1.75),
]
MISMATCH_RESISTORS = [(1.0, 19.0), (2.5, 29.4), (2.5, 147.0), (0.5, 336.0)]
RESISTOR_VOLTS = 0.2


def mismatch_deck(seed):
    models = kit_models()
    header = kit.header("typical").replace(" mos_tt\n", " mos_tt_mismatch\n", 1)
    header = header.replace(" res_typ\n", " res_typ_mismatch\n", 1)
    if "mos_tt_mismatch" not in header or "res_typ_mismatch" not in header:
        raise kit.KitError(f"no mismatch libraries in {models}")
    lines = [f"* mismatch, seed {seed}", f".option seed={seed}", header]
    probes = []
    for index, (kind, width, length, fingers, density) in enumerate(MISMATCH_DEVICES):
        current = width * density * 1e-6
        model = DEVICES[kind]
        for side in (0, 1):
            name = f"{index}_{side}"
            if kind == "nmos":
                lines.append(f"I{name} 0 g{name} {current}")
                lines.append(f"XM{name} g{name} g{name} 0 0 {model} w={width}u l={length}u ng={fingers}")
            else:
                lines.append(f"I{name} g{name} 0 {current}")
                lines.append(f"XM{name} g{name} g{name} 0 0 {model} w={width}u l={length}u ng={fingers}")
            probes.append(f"v(g{name})")
    for index, (width, length) in enumerate(MISMATCH_RESISTORS):
        for side in (0, 1):
            name = f"{index}_{side}"
            lines.append(f"VR{name} r{name} 0 {RESISTOR_VOLTS}")
            lines.append(f"XR{name} r{name} 0 0 rppd w={width}u l={length}u b=0")
            probes.append(f"i(VR{name})")
    lines.append(f".control\nop\nprint {' '.join(probes)}\n.endc\n.end\n")
    return "\n".join(lines), probes


def kit_models():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def mismatch_sample(seed, folder):
    deck, probes = mismatch_deck(seed)
    log = kit.run_ngspice(deck, folder / f"mismatch_{seed}")
    values = {}
    for probe in probes:
        match = [line for line in log.splitlines()
                 if line.strip().lower().startswith(probe.lower() + " ")]
        if len(match) != 1:
            raise kit.KitError(f"seed {seed}: no single value of {probe} in the log")
        values[probe] = float(match[0].split("=")[1])
    return values


def mismatch_rows(samples):
    """One-device sigma of each device and resistor from pairs of separate instances."""
    rows = []
    for index, (kind, width, length, _, density) in enumerate(MISMATCH_DEVICES):
        differences = np.array([sample[f"v(g{index}_0)"] - sample[f"v(g{index}_1)"]
                                for sample in samples])
        sigma = float(np.std(differences, ddof=1) / math.sqrt(2))
        rows.append({"element": kind, "w_um": width, "l_um": length, "bias": density,
                     "sigma_one": sigma * 1e3, "unit": "mV of Vgs at fixed current",
                     "per_root_area": sigma * 1e3 * math.sqrt(width * length)})
    for index, (width, length) in enumerate(MISMATCH_RESISTORS):
        ratios = np.array([sample[f"i(VR{index}_0)"] / sample[f"i(VR{index}_1)"] - 1
                           for sample in samples])
        sigma = float(np.std(ratios, ddof=1) / math.sqrt(2))
        rows.append({"element": "rppd", "w_um": width, "l_um": length, "bias": RESISTOR_VOLTS,
                     "sigma_one": sigma * 100, "unit": "% of R",
                     "per_root_area": sigma * 100 * math.sqrt(width * length)})
    return rows


def build_mismatch(out, runs, jobs=WORKERS):
    seeds = range(1, MISMATCH_SEEDS + 1)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        samples = list(pool.map(lambda seed: mismatch_sample(seed, runs), seeds))
    rows = mismatch_rows(samples)
    write_csv(out / "mismatch_typical.csv", rows)
    for row in rows:
        print(f"{row['element']} {row['w_um']}/{row['l_um']}: sigma {row['sigma_one']:.3f} "
              f"{row['unit']} ({row['per_root_area']:.2f} per root um^2)")


def lookup(out, device, length, gm_id, corner):
    path = pathlib.Path(out) / f"gmid_{corner}.csv"
    if not path.is_file():
        raise kit.KitError(f"{path} is missing; run 'make tables' first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle)
                if row["device"] == device and math.isclose(float(row["l_um"]), length)]
    if not rows:
        raise kit.KitError(f"no {device} rows at L = {length} um in {path}")
    # strong inversion side: gm/ID falls as VGS rises
    best = min(rows, key=lambda row: abs(float(row["gm_id"]) - gm_id))
    print(", ".join(f"{key}={best[key]}" for key in best))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    sub = parser.add_subparsers(dest="command")
    find = sub.add_parser("lookup")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("length", type=float)
    find.add_argument("gm_id", type=float)
    find.add_argument("--corner", default="typical", choices=sorted(kit.CORNERS))
    only = sub.add_parser("only")
    only.add_argument("tables", nargs="+", choices=["gmratio", "mismatch"])
    args = parser.parse_args(argv)
    try:
        if args.command == "lookup":
            lookup(args.out, args.device, args.length, args.gm_id, args.corner)
        elif args.command == "only":
            out = pathlib.Path(args.out)
            if "gmratio" in args.tables:
                build_ratio(out, out / "runs", args.jobs)
            if "mismatch" in args.tables:
                build_mismatch(out, out / "runs", args.jobs)
        else:
            build(args.out)
    except kit.KitError as error:
        print(f"mos_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
