#!/usr/bin/env python3
"""gm/ID, off-current and inverter-delay tables of sg13_lv devices from ngspice sweeps.

  mos_tables.py --out build/tables                 build every table at every corner
  mos_tables.py lookup nmos 0.5 15 [--corner slow]  current density and more at a gm/ID
"""

import argparse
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
    sub = parser.add_subparsers(dest="command")
    find = sub.add_parser("lookup")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("length", type=float)
    find.add_argument("gm_id", type=float)
    find.add_argument("--corner", default="typical", choices=sorted(kit.CORNERS))
    args = parser.parse_args(argv)
    try:
        if args.command == "lookup":
            lookup(args.out, args.device, args.length, args.gm_id, args.corner)
        else:
            build(args.out)
    except kit.KitError as error:
        print(f"mos_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
