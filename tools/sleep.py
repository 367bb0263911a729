#!/usr/bin/env python3
"""Sleep bench post step: the channel's powered-down current from the deck's log plus the
control's current from its synthesised netlist on the kit's transistor cells, EN low and CLK
running, at the same corner."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import netlist_spice  # noqa: E402
from post import PostError, log_figure, run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "synth" / "akipipe_ctrl.v"
FROM_NS, TO_NS = 450, 700   # four clock periods once the count has put the control down
INPUTS = ["clk", "en", "rdy1", "cmp1", "rdy2", "cmp2", "done"]


def logic_deck(corner, temp, vdd, subcircuit, ports):
    cells = kit.kit_root() / netlist_spice.CELL_SPICE
    outputs = [net for direction, net in ports if direction == "output"]
    lines = [f"* control leakage, {corner}", kit.header(corner, temp), f".include {cells}",
             subcircuit, f"Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             f"Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)"]
    lines += [f"V{name} {name} 0 0" for name in INPUTS if name != "clk"]
    lines += [f"Cload_{net} {net} 0 5f" for net in outputs]
    lines.append(f"Xcontrol {' '.join(net for _, net in ports)} VDD VSS akipipe_ctrl")
    lines.append(f""".control
set num_threads=1
save i(Vdd)
tran 50p {TO_NS}n 0 1n
meas tran charge integ i(Vdd) from={FROM_NS}n to={TO_NS}n
let logic = -charge / ({TO_NS - FROM_NS}e-9) * 1e6
echo "logic_ua = $&logic"
.endc
.end
""")
    return "\n".join(lines)


def logic_ua(folder):
    names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PostError(f"not set: {', '.join(missing)}")
    if not NETLIST.is_file():
        raise PostError(f"missing {NETLIST}; run make first")
    text = NETLIST.read_text()
    subcircuit = netlist_spice.convert(
        text, netlist_spice.cell_ports(kit.kit_root() / netlist_spice.CELL_SPICE))
    ports = netlist_spice.expand_ports(text)
    deck = logic_deck(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ["SIGNOFF_VDD"]), subcircuit, ports)
    log = kit.run_ngspice(deck, folder / "logic", name="logic.sp")
    return log_figure(log, "logic_ua")


if __name__ == "__main__":
    sys.exit(run("sleep", None, ("analog_ua", "logic_ua", "current_ua"), logic_ua,
                 "logic_ua is the synthesised control on the kit's transistor cells",
                 (kit.KitError, netlist_spice.NetlistError)))
