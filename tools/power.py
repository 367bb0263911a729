#!/usr/bin/env python3
"""Power bench post step: the channel's pin power from the deck's log plus the control's
Liberty estimate from OpenSTA, with the activity that the same run recorded."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from post import PostError, run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "synth" / "akipipe_ctrl.v"
LIBERTY = ROOT / "build" / "synth" / "typ.lib"
SCRIPT = ROOT / "synth" / "power.tcl"


def total_watts(report):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report, re.MULTILINE)
    if not match:
        raise PostError("OpenSTA printed no Total power line")
    return float(match.group(1))


def logic_mw(folder):
    vcd = folder / "akipipe_ctrl.vcd"
    for path in (vcd, NETLIST, LIBERTY):
        if not path.is_file():
            raise PostError(f"missing {path}")
    if shutil.which("sta") is None:
        raise PostError("OpenSTA (sta) is not on PATH")
    env = dict(os.environ, NETLIST=str(NETLIST), LIBERTY=str(LIBERTY), VCD=str(vcd))
    result = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], capture_output=True,
                            text=True, env=env)
    report = result.stdout + result.stderr
    (folder / "power_sta.log").write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.MULTILINE):
        raise PostError(f"OpenSTA failed; see {folder / 'power_sta.log'}")
    return total_watts(report) * 1e3


if __name__ == "__main__":
    sys.exit(run("power", None, ("analog_mw", "logic_mw", "total_mw"), logic_mw,
                 "logic_mw is OpenSTA's Liberty estimate on the typical netlist, not a transistor figure"))
