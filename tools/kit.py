"""Corner headers for our own ngspice runs on the IHP SG13G2 kit."""

import os
import pathlib
import re
import shutil
import subprocess

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "slow": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"},
    "fast": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs"},
}

# crossings inside the specification's ranges that the locked corners leave out, run outside
# the sign-off by make crossed
CROSSED = {
    "slow_cold_high": {"process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
    "fast_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"},
    "slow_fast_passives": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"},
    "fast_slow_passives": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs"},
}


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ROOT = pathlib.Path(__file__).resolve().parents[1]

# drawn blocks: the channel simulates their reduced extraction (make layout)
DRAWN = ("residue_amp", "window_gen")


class KitError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE value such as 1.2u or 3e-15; ValueError on anything else."""
    match = re.fullmatch(r"([-+0-9.eE]+)\s*([munpf]?)", text.strip())
    if not match:
        raise ValueError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def cell_netlist(cell):
    """The netlist of a block as the channel's benches simulate it."""
    if cell in DRAWN:
        path = ROOT / "build" / "extracted" / f"{cell}.reduced.spice"
        if not path.is_file():
            raise KitError(f"{path} is missing; run make layout")
        return path
    path = ROOT / "spice" / f"{cell}.spice"
    if not path.is_file():
        raise KitError(f"no netlist for {cell}: {path} is missing")
    return path


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = pathlib.Path(pdk_root) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"no ihp-sg13g2 ngspice models under {root}")
    return root


def corner(name):
    known = {**CORNERS, **CROSSED}
    if name not in known:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(known)}")
    return known[name]


def header(name, temp=None):
    """Model, option and parameter lines for one corner."""
    values = corner(name)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = values["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{values['res']}",
        f".lib {models}/cornerCAP.lib cap_{values['cap']}",
        ".option method=gear reltol=1e-4",
        f".temp {values['temp'] if temp is None else temp}",
        f".param vdd={values['vdd']} vref=1.0",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {osdi}/psp103.osdi",
        f"osdi {osdi}/psp103_nqs.osdi",
        f"osdi {osdi}/r3_cmc.osdi",
    ]) + "\n"


def run_ngspice(deck_text, folder, name="run.sp"):
    """Write a deck into folder, run ngspice in batch mode, return its log text."""
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise KitError(f"ngspice failed in {folder}/{name}:\n{log[-2000:]}")
    return log
