#!/usr/bin/env python3
"""Power bench post step: the channel's pin power from the deck's log plus the control's
Liberty estimate from OpenSTA, with the activity that the same run recorded."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "synth" / "akipipe_ctrl.v"
LIBERTY = ROOT / "build" / "synth" / "typ.lib"
SCRIPT = ROOT / "synth" / "power.tcl"


class PowerError(RuntimeError):
    pass


def figure(log, name):
    values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise PowerError(f"expected one '{name} = ...' line in the deck's log, found {len(values)}")
    return float(values[0])


def total_watts(report):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report, re.MULTILINE)
    if not match:
        raise PowerError("OpenSTA printed no Total power line")
    return float(match.group(1))


def logic_mw(folder):
    vcd = folder / "akipipe_ctrl.vcd"
    for path in (vcd, NETLIST, LIBERTY):
        if not path.is_file():
            raise PowerError(f"missing {path}")
    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not on PATH")
    env = dict(os.environ, NETLIST=str(NETLIST), LIBERTY=str(LIBERTY), VCD=str(vcd))
    result = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], capture_output=True,
                            text=True, env=env)
    report = result.stdout + result.stderr
    (folder / "power_sta.log").write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.MULTILINE):
        raise PowerError(f"OpenSTA failed; see {folder / 'power_sta.log'}")
    return total_watts(report) * 1e3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: power.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    try:
        log_path = folder / "run.log"
        if not log_path.is_file():
            raise PowerError(f"missing {log_path}")
        analog = figure(log_path.read_text(), "analog_mw")
        logic = logic_mw(folder)
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("* logic_mw is OpenSTA's Liberty estimate on the typical netlist, not a transistor figure")
    print(f"logic_mw = {logic:.6g}")
    print(f"total_mw = {analog + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
