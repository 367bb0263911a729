#!/usr/bin/env python3
"""Residue amplifier and window generator drawn with gdstk on a fixed plan of rows and tracks."""

import argparse
import dataclasses
import itertools
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ("residue_amp", "window_gen")

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "nbulay": (32, 0), "psd": (14, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# rules used by the drawing (um)
VIA = 0.19
WIRE = 0.21                 # Metal2 to Metal4 wires, 5 nm over each side of a via
PAD_LONG = 0.50             # via pads: 0.29 by 0.50 keeps the 0.144 um2 area rule
PAD_SHORT = 0.29
TRACK_PITCH = 0.60
TRUNK_PITCH = 1.5
ROW_WIDTH = 80.0
SHIELD_GAP = 4.0
CHANNEL_MARGIN = 0.9
DEVICE_GAP = 0.8
TIE_REACH = 18.0            # latch-up: a tie within 20 um of every device
MAX_PIECE = 24.0
RESISTOR_UNIT = 48.0        # long rppd as series units, which LVS merges            # wider devices are split, with ties between the pieces
MIM_GAP = 1.8               # TopMetal1 plates 1.64 apart
MIM_SPACE = 0.6             # units inside a bank
SMALL_CAP_UM2 = 40.0        # capacitors up to this area go beside their drivers
CLUSTER = 16.0              # mixed rows sort NMOS and PMOS apart within this width
TOPMETAL_WIDTH = 1.64

LEAF_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


class LayoutError(RuntimeError):
    pass


# netlist

@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list


@dataclasses.dataclass
class Device:
    name: str
    kind: str               # nmos, pmos, rppd, cmim
    nets: list              # nmos/pmos d g s b, rppd a b, cmim top bottom
    params: dict            # um, and ng and m as integers
    group: int = 0          # paragraph of the top subcircuit the device comes from


def number(text):
    try:
        return kit.spice_number(text)
    except ValueError as error:
        raise LayoutError(str(error)) from None


def read_subcircuits(path):
    subcircuits = {}
    current = None
    paragraph = 0
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line:
            paragraph += 1
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = Subcircuit(words[1], ports, defaults, [])
            subcircuits[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.lines.append(words + [f"paragraph={paragraph}"])
        else:
            raise LayoutError(f"{path}: line outside a subcircuit: {raw!r}")
    return subcircuits


def flatten(subcircuits, name, prefix="", bindings=None, values=None, group_of=None):
    """Leaf devices of one subcircuit, with nets named as a flat netlist names them."""
    if name not in subcircuits:
        raise LayoutError(f"no subcircuit {name}")
    cell = subcircuits[name]
    bindings = bindings or {port: port for port in cell.ports}
    values = {**cell.defaults, **(values or {})}
    devices = []

    def net(local):
        return bindings.get(local, prefix + local)

    def value(text):
        expression = re.fullmatch(r"\{(\w+)\}", text)
        return values[expression.group(1)] if expression else text

    for words in cell.lines:
        group = int(words[-1].split("=")[1]) if group_of is None else group_of
        words = words[:-1]
        params = dict(value_pair.split("=", 1) for value_pair in words if "=" in value_pair)
        plain = [w for w in words if "=" not in w]
        model = plain[-1]
        nodes = plain[1:-1]
        params = {key: value(text) for key, text in params.items()}
        if model in LEAF_MODELS:
            kind = LEAF_MODELS[model]
            converted = {}
            for key, text in params.items():
                if key in ("ng", "m", "b"):
                    converted[key] = int(float(text))
                else:
                    converted[key] = round(number(text) * 1e6, 4)
            converted.setdefault("ng", 1)
            converted.setdefault("m", 1)
            nets = [net(n) for n in nodes]
            if kind == "rppd":
                nets = nets[:2]
            devices.append(Device(prefix + plain[0], kind, nets, converted, group))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(nodes) != len(child.ports):
                raise LayoutError(f"{plain[0]} in {name}: {len(nodes)} nodes for {model}")
            inner = {port: net(node) for port, node in zip(child.ports, nodes)}
            devices += flatten(subcircuits, model, f"{prefix}{plain[0]}/", inner, params, group)
        else:
            raise LayoutError(f"{plain[0]} in {name}: unknown model {model}")
    return devices


# device cells from the PDK's PCells

def pcell_parameters(kind, params):
    if kind in ("nmos", "pmos"):
        return {"w": f"{params['w']}u", "l": f"{params['l']}u", "ng": str(params["ng"])}
    if kind == "rppd":
        return {"w": f"{params['w']}u", "l": f"{params['l']}u", "b": "0"}
    if kind == "cmim":
        return {"w": f"{params['w']}u", "l": f"{params['l']}u"}
    if kind in ("ptap1", "ntap1"):
        return {"w": "1u", "l": "1u"}
    raise LayoutError(f"no PCell for {kind}")


def make_pcells(variants, folder):
    """Writes every device variant through KLayout and reads them back into gdstk."""
    spec = [[name, kind, pcell_parameters(kind, params)] for name, (kind, params) in variants.items()]
    spec_path = folder / "pcells.json"
    out_path = folder / "pcells.gds"
    spec_path.write_text(json.dumps(spec))
    klayout_path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    environment = {**os.environ, "KLAYOUT_PATH": str(klayout_path), "PCELL_SPEC": str(spec_path),
                   "PCELL_OUT": str(out_path)}
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tools" / "layout_pcells.py")],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not out_path.is_file():
        raise LayoutError(f"klayout PCells failed:\n{result.stdout}\n{result.stderr}")
    library = gdstk.read_gds(str(out_path))
    found = {}
    for cell in library.cells:
        if cell.name.startswith("device_") and cell.name[7:] in variants:
            found[cell.name[7:]] = cell
    return found


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add(tuple(round(v, 4) for v in (x0, y0, x1, y1)))
    return sorted(found)


# footprints

@dataclasses.dataclass
class Terminal:
    net: str
    x: float
    y: float                # where the wire down to the channel starts
    layer: str              # metal2 for diffusion and bottom plates, metal4 for gates and top plates


@dataclasses.dataclass
class Footprint:
    cell: gdstk.Cell
    box: tuple
    terminals: list
    kind: str
    mirrored: bool = False


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=VIA):
    rect(cell, LAYER[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layer, x, y, horizontal=True):
    a, b = (PAD_LONG / 2, PAD_SHORT / 2) if horizontal else (PAD_SHORT / 2, PAD_LONG / 2)
    rect(cell, LAYER[layer], x - a, y - b, x + a, y + b)


def stack_to_metal4(cell, x, y):
    """Via1 to Via3 on one spot, from a Metal1 shape up to a Metal4 pad."""
    via(cell, "via1", x, y)
    pad(cell, "metal2", x, y)
    via(cell, "via2", x, y)
    pad(cell, "metal3", x, y)
    via(cell, "via3", x, y)
    pad(cell, "metal4", x, y, horizontal=False)


def stack_to_metal2(cell, x, y):
    """Via4 down to Via2 on one spot, from a Metal5 shape down to a Metal2 pad."""
    via(cell, "via4", x, y)
    pad(cell, "metal4", x, y, horizontal=False)
    via(cell, "via3", x, y)
    pad(cell, "metal3", x, y, horizontal=False)
    via(cell, "via2", x, y)
    pad(cell, "metal2", x, y, horizontal=False)


def finish(cell, terminals, kind):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Footprint(cell, (x0, y0, x1, y1 + 0.3), terminals, kind)


def mos_footprint(name, kind, pcell, nets, apart=0.0):
    """Diffusion strips down on Metal2; fingers joined by a poly bar, taken down on Metal4. With
    apart, the two outer strips go down that far outside themselves."""
    drain, gate, source, _ = nets
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    strips = boxes(pcell, LAYER["metal1"])
    fingers = boxes(pcell, LAYER["poly"])
    activ_top = max(b[3] for b in boxes(pcell, LAYER["activ"]))
    terminals = []
    sd_top = 0.0
    for index, (x0, y0, x1, y1) in enumerate(strips):
        centre = (x0 + x1) / 2
        yv = y0 + PAD_SHORT / 2
        rect(cell, LAYER["metal1"], centre - 0.105, y0, centre + 0.105, y0 + 0.45)
        via(cell, "via1", centre, yv)
        rect(cell, LAYER["metal2"], centre - WIRE / 2, yv - 0.145, centre + WIRE / 2, yv + 0.145)
        if apart and index in (0, len(strips) - 1):
            outward = -apart if index == 0 else apart
            rect(cell, LAYER["metal2"], centre, yv - 0.145, centre + outward * (1 + WIRE / 2 / apart), yv + 0.145)
            centre += outward
        terminals.append(Terminal(source if index % 2 == 0 else drain, centre, yv, "metal2"))
        sd_top = max(sd_top, yv + 0.145)
    metal1_top = max(max(b[3] for b in strips), strips[0][1] + 0.45)

    # gate bar
    yc = max(activ_top + 0.22, metal1_top + 0.31, sd_top + 0.36)
    yc = round(yc * 200) / 200 + 0.005
    for x0, y0, x1, y1 in fingers:
        rect(cell, LAYER["poly"], x0, y1 - 0.01, x1, yc)
    contacts = [(b[0] + b[2]) / 2 for b in fingers]
    centre_all = (min(b[0] for b in fingers) + max(b[2] for b in fingers)) / 2
    bar_left = min(min(b[0] for b in fingers), contacts[0] - 0.15)
    bar_right = max(max(b[2] for b in fingers), contacts[-1] + 0.15)
    rect(cell, LAYER["poly"], bar_left, yc - 0.15, bar_right, yc + 0.15)
    for x in contacts:
        rect(cell, LAYER["cont"], x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    metal_left = min(min(contacts) - 0.15, centre_all - 0.18)
    metal_right = max(max(contacts) + 0.15, centre_all + 0.18)
    rect(cell, LAYER["metal1"], metal_left, yc - 0.13, metal_right, yc + 0.13)
    xg = contacts[len(contacts) // 2]
    stack_to_metal4(cell, xg, yc)
    terminals.append(Terminal(gate, xg, yc, "metal4"))
    return finish(cell, terminals, kind)


def tie_footprint(name, pcell, net):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    via(cell, "via1", 0.5, 0.25)
    rect(cell, LAYER["metal2"], 0.5 - WIRE / 2, 0.25 - 0.145, 0.5 + WIRE / 2, 0.25 + 0.145)
    return finish(cell, [Terminal(net, 0.5, 0.25, "metal2")], "tie")


def rppd_footprint(name, device, pcell, nets):
    """Lower head down on Metal2, upper head down along the body on Metal4."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    heads = boxes(pcell, LAYER["metal1"])
    low, high = heads[0], heads[-1]
    if low[1] > high[1]:
        low, high = high, low
    x = (low[0] + low[2]) / 2
    y_low = (low[1] + low[3]) / 2
    y_high = (high[1] + high[3]) / 2
    via(cell, "via1", x, y_low)
    rect(cell, LAYER["metal2"], x - WIRE / 2, y_low - 0.145, x + WIRE / 2, y_low + 0.145)
    stack_to_metal4(cell, x, y_high)
    return finish(cell, [Terminal(nets[1], x, y_low, "metal2"), Terminal(nets[0], x, y_high, "metal4")], "rppd")


def rppd_across_footprint(name, pcell, nets):
    """A resistor on its side with its first net's head on the left and both heads down on
    Metal2, so that one between a P net and its N twin is its own mirror image on the axis."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell, rotation=math.pi / 2))
    heads = sorted(boxes(cell, LAYER["metal1"]))
    terminals = []
    for (x0, y0, x1, y1), net in zip((heads[0], heads[-1]), nets):
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        via(cell, "via1", x, y)
        rect(cell, LAYER["metal2"], x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)
        terminals.append(Terminal(net, x, y, "metal2"))
    return finish(cell, terminals, "rppd")


def mirror(footprint, twins):
    """The same cell reflected about its own origin, each terminal on its twin net."""
    x0, y0, x1, y1 = footprint.box
    terminals = [Terminal(twins.get(t.net, t.net), -t.x, t.y, t.layer) for t in footprint.terminals]
    return Footprint(footprint.cell, (-x1, y0, -x0, y1), terminals, footprint.kind, not footprint.mirrored)


def cmim_footprint(name, count, device, pcell, nets):
    """A bank of units with one nets pair: bottom plates merge on Metal5 and top plates on one
    TopMetal1 strip. The bottom plate goes down through a Metal5 tab, the top plate through a
    TopMetal1 tab above and then down past the bank on Metal4. A bank with both plates on one
    net is a dummy, shorted on the spot."""
    top, bottom = nets
    cell = gdstk.Cell(name)
    width, length = device["w"], device["l"]
    pitch = width + MIM_SPACE
    for index in range(count):
        cell.add(gdstk.Reference(pcell, (index * pitch, 0.0)))
    right = (count - 1) * pitch + width
    centre = right / 2
    x_bottom = centre - 0.35
    x_top = centre + 0.35
    rect(cell, LAYER["topmetal1"], min(-0.03, x_top - TOPMETAL_WIDTH / 2), -0.25,
         max(right + 0.03, x_top + TOPMETAL_WIDTH / 2), length + 0.25)

    # bottom plate
    rect(cell, LAYER["metal5"], x_bottom - 0.31, -0.6, x_bottom + 0.31, -1.35)
    y_bottom = -1.0
    stack_to_metal2(cell, x_bottom, y_bottom)
    terminals = [Terminal(bottom, x_bottom, y_bottom, "metal2")]

    # top plate
    y_top = length + 0.6 + 0.3 + 0.31
    rect(cell, LAYER["topmetal1"], x_top - TOPMETAL_WIDTH / 2, length - 0.5, x_top + TOPMETAL_WIDTH / 2, y_top + 0.63)
    via(cell, "topvia1", x_top, y_top, 0.42)
    if top == bottom:
        rect(cell, LAYER["metal5"], x_top - 0.31, length + 0.5, x_top + 0.31, y_top + 0.31)
    else:
        rect(cell, LAYER["metal5"], x_top - 0.31, y_top - 0.31, x_top + 0.31, y_top + 0.31)
        via(cell, "via4", x_top, y_top)
        pad(cell, "metal4", x_top, y_top, horizontal=False)
        terminals.append(Terminal(top, x_top, y_top, "metal4"))
    return finish(cell, terminals, "cmim")


# plan

@dataclasses.dataclass
class Piece:
    device: str             # device name, or "" for a dummy
    kind: str
    params: dict
    nets: list


def split(device, parts):
    """One device as equal parallel pieces, for interleaving."""
    if device.params.get("m", 1) != 1 and parts != device.params["m"]:
        raise LayoutError(f"{device.name}: m={device.params['m']} split in {parts}")
    params = dict(device.params)
    if device.kind in ("nmos", "pmos"):
        if device.params["m"] > 1:
            params["m"] = 1
        else:
            if params["ng"] % parts:
                raise LayoutError(f"{device.name}: ng={params['ng']} does not split in {parts}")
            params["w"] = round(params["w"] / parts, 4)
            params["ng"] //= parts
    elif device.kind == "cmim":
        params["m"] = 1
    return [Piece(device.name, device.kind, params, device.nets) for _ in range(parts)]


def dummy(kind, params, net):
    nets = [net, net, net, net] if kind in ("nmos", "pmos") else [net, net]
    return Piece("", kind, {**params, "m": 1}, nets)


def whole(device):
    """A device as drawn: one piece per m, and wide devices in equal parts of at most MAX_PIECE."""
    pieces = split(device, device.params.get("m", 1))
    if device.kind == "rppd" and device.params["l"] > RESISTOR_UNIT * 1.5:
        units = round(device.params["l"] / RESISTOR_UNIT)
        params = {**device.params, "l": round(device.params["l"] / units, 4)}
        nets = [device.nets[0]] + [f"{device.name}/series{i}" for i in range(1, units)] + [device.nets[1]]
        return [Piece(device.name, "rppd", params, [nets[i], nets[i + 1]]) for i in range(units)]
    if device.kind not in ("nmos", "pmos"):
        return pieces
    ng = pieces[0].params["ng"]
    for parts in range(1, ng + 1):
        if ng % parts == 0 and piece_width(dataclasses.replace(pieces[0], params={
                **pieces[0].params, "ng": ng // parts})) <= MAX_PIECE:
            break
    drawn = []
    for piece in pieces:
        params = {**piece.params, "ng": ng // parts, "w": round(piece.params["w"] / parts, 4)}
        drawn += [Piece(piece.device, piece.kind, params, piece.nets) for _ in range(parts)]
    return drawn


def default_rows(devices, placed, width):
    """Devices not in a matched group, in netlist order: transistors of both kinds and small
    capacitors in mixed rows, so that a gate's devices and its load sit together, then large
    capacitors and resistors."""
    def label_of(device):
        if device.kind == "cmim" and device.params["w"] * device.params["l"] <= SMALL_CAP_UM2:
            return "mos"
        return "mos" if device.kind in ("nmos", "pmos") else device.kind

    rows = []
    for label in ("mos", "cmim", "rppd"):
        row, used = [], 0.0
        chosen = [d for d in devices if label_of(d) == label and d.name not in placed]
        group_width = {}
        for device in chosen:
            group_width[device.group] = group_width.get(device.group, 0.0) + sum(
                piece_width(piece) + DEVICE_GAP for piece in whole(device))
        last_group = None
        for device in chosen:
            # a paragraph of the netlist starts a new row rather than straddle two
            if (device.group != last_group and row and used + group_width[device.group] > width
                    and group_width[device.group] <= width):
                rows.append((label, row))
                row, used = [], 0.0
            last_group = device.group
            for piece in whole(device):
                size = piece_width(piece)
                if row and used + size > width:
                    rows.append((label, row))
                    row, used = [], 0.0
                row.append(piece)
                used += size + DEVICE_GAP
        if row:
            rows.append((label, row))
    return [(label, clustered(row) if label == "mos" else row) for label, row in rows]


def clustered(row):
    """A mixed row in clusters of about CLUSTER um, NMOS and PMOS apart inside each cluster and
    mirrored from one cluster to the next, so that neighbouring PMOS share one well and its taps
    while every gate's devices stay within a cluster."""
    order = {"nmos": 0, "cmim": 1, "rppd": 1, "pmos": 2}
    clusters, current, used = [], [], 0.0
    for piece in row:
        current.append(piece)
        used += piece_width(piece) + DEVICE_GAP
        if used >= CLUSTER:
            clusters.append(current)
            current, used = [], 0.0
    if current:
        clusters.append(current)
    result = []
    for index, cluster in enumerate(clusters):
        result += sorted(cluster, key=lambda piece: order[piece.kind] * (1 if index % 2 == 0 else -1))
    return result


def piece_width(piece):
    p = piece.params
    if piece.kind in ("nmos", "pmos"):
        return p["ng"] * (p["l"] + 0.55) + 0.4
    if piece.kind == "rppd":
        return p["w"] + 0.4
    return p["w"] + MIM_GAP


# a mirrored block's P and N halves, as the stems of its net pairs
TWINS = {"residue_amp": ("IN", "SOURCE", "FOLD", "INNER", "OUT", "SOURCEF", "TAIL", "CASCODE", "SINK")}
SENSITIVE = {
    "residue_amp": {"INP", "INN", "SOURCEP", "SOURCEN", "FOLDP", "FOLDN", "INNERP", "INNERN", "OUTP", "OUTN",
                    "SOURCEFP", "SOURCEFN", "TAILP", "TAILN", "CASCODEP", "CASCODEN", "SINKP", "SINKN",
                    "VBN", "VBP", "VBNC", "VBPC", "CMC", "CMSENSE", "VCM2"},
    "window_gen": {"TIMED1", "TIMED2", "TAPP", "TAPN", "REPSP", "REPSN", "FOLDRP", "FOLDRN",
                   "HALF1_0", "HALF1_1", "HALF2_1", "PLATE1_2", "PLATE1_3", "PLATE1_4",
                   "PLATE2_2", "PLATE2_3", "PLATE2_4"},
}


# A net whose neighbour swings after the amplifier releases it takes the quiet slot nearest its row,
# so that its drops are short and bias lines lie between it and the swinging net's track.
NEAR_ROW = {"residue_amp": {"OUTP", "OUTN"}}


def twin_nets(block):
    """Each P net of a mirrored block and its N twin, mapped both ways."""
    stems = TWINS.get(block, ())
    return {**{stem + "P": stem + "N" for stem in stems}, **{stem + "N": stem + "P" for stem in stems}}


@dataclasses.dataclass
class MirroredRow:
    """A row drawn as its own mirror image about the block's vertical centre line: left runs
    from the outer edge to the axis, right holds the twin of each left piece, which is drawn
    reflected at the mirrored place, and centre sits on the axis as its own mirror image."""
    left: list
    centre: list
    right: list


def members(row):
    return row.left + row.centre + row.right if isinstance(row, MirroredRow) else row


def common_centroid(first, second, parts):
    """ABBA pieces of two matched devices, each in `parts` equal pieces."""
    a, b = split_even(first, parts), split_even(second, parts)
    order = []
    for index in range(parts // 2):
        order += [a[2 * index], b[2 * index], b[2 * index + 1], a[2 * index + 1]]
    return order


def split_even(device, parts):
    if device.kind in ("nmos", "pmos") and device.params["ng"] == 1 and device.params["m"] == 1:
        params = {**device.params, "w": round(device.params["w"] / parts, 4)}
        return [Piece(device.name, device.kind, params, device.nets) for _ in range(parts)]
    return split(device, parts)


def end_dummy(piece):
    params = {**piece.params, "w": round(piece.params["w"] / piece.params["ng"], 4), "ng": 1}
    return dummy(piece.kind, params, "VSS")


def capacitor_array(get):
    """C_D of both ramps and their trim units in one MIM array, dummies all round."""
    cd1, cd2 = whole(get("XCD1")), whole(get("XCD2"))
    trim1 = [p for name in ("XCT1_0", "XCT1_0S", "XCT1_1", "XCT1_1S", "XCT1_2", "XCT1_3", "XCT1_4")
             for p in whole(get(name))]
    trim2 = [p for name in ("XCT2_1", "XCT2_1S", "XCT2_2", "XCT2_3", "XCT2_4") for p in whole(get(name))]
    unit = cd1[0].params
    if any(p.params["w"] != unit["w"] or p.params["l"] != unit["l"] for p in cd2 + trim1 + trim2):
        raise LayoutError("window_gen: C_D and trim units differ in size")

    def row_of(pieces):
        return ("cmim", [dummy("cmim", unit, "VSS")] + pieces + [dummy("cmim", unit, "VSS")])

    # Whole rows of one ramp in the order ABBABAAB share one centroid, and keep the two timed
    # nodes a channel apart: interleaved units coupled them by 78 fF in the extraction.
    if len(cd2) != len(cd1) or len(cd1) < 4:
        raise LayoutError("window_gen: the two C_D arrays differ or are too small for four rows")

    def quarters(units, longer_first):
        sizes = [len(units) // 4 + (1 if i < len(units) % 4 else 0) for i in range(4)]
        sizes = sizes if longer_first else sizes[::-1]
        starts = [sum(sizes[:i]) for i in range(4)]
        return [units[start:start + size] for start, size in zip(starts, sizes)]

    ones, twos = quarters(cd1, True), quarters(cd2, False)
    rows = [row_of((ones if side == "A" else twos).pop(0)) for side in "ABBABAAB"]
    # Each trim row ends with its plate switches, so an open plate has little wiring of its
    # own: in series with its unit, that wiring kept most of an open unit on the timed node.
    switches1 = [p for name in ("XST1_0", "XST1_1", "XST1_2", "XST1_3", "XST1_4") for p in whole(get(name))]
    switches2 = [p for name in ("XST2_1", "XST2_2", "XST2_3", "XST2_4") for p in whole(get(name))]
    trim_rows = [(kind, pieces + switches) for (kind, pieces), switches in
                 ((row_of(trim1), switches1), (row_of(trim2), switches2))]
    middle = len(rows) // 2
    rows = rows[:middle] + trim_rows + rows[middle:]
    width = max(len(r[1]) for r in rows)
    edge = ("cmim", [dummy("cmim", unit, "VSS") for _ in range(width)])
    return [edge] + rows + [edge]


def plan(block, devices):
    by_name = {d.name: d for d in devices}

    def get(name):
        if name not in by_name:
            raise LayoutError(f"{block}: the plan names {name}, which the netlist lacks")
        return by_name[name]

    def pieces(*names):
        return [piece for name in names for piece in whole(get(name))]

    if block in TWINS:
        return mirrored_plan(block, devices, get, pieces)

    first, after_mos, last = [], [], set()
    if block == "window_gen":
        # replica pair ABBA with dummies and its degeneration string, the divider above it;
        # the devices on the timed nodes come last, under the C_D array
        pair = common_centroid(get("XMRP"), get("XMRN"), 2)
        string = pieces(*sorted((d.name for d in devices if re.fullmatch(r"XRR\d+", d.name)),
                                key=lambda name: int(name[3:])))
        first.append(("mos", [end_dummy(pair[0])] + pair + [end_dummy(pair[0])] + string))
        first += default_rows([get(n) for n in ("XRDTOP", "XRDMID", "XRDBOT")], set(), ROW_WIDTH)
        after_mos = capacitor_array(get)
        # the start delay, both ramps, the trim gates and the window logic, nearest the array
        last = {get(name).group for name in ("XIGO/XMN", "XMPRE1", "XMRST2", "XIRST2/XMN", "XNWIN/XMNA")}
    placed = {p.device for _, row in first + after_mos for p in row if p.device}
    rest = default_rows([d for d in devices if d.group not in last], placed, ROW_WIDTH)
    rest += default_rows([d for d in devices if d.group in last], placed, ROW_WIDTH)
    mos = [r for r in rest if r[0] == "mos"]
    others = [r for r in rest if r[0] != "mos"]
    return first + mos + after_mos + others


def mirrored_plan(block, devices, get, pieces):
    """The amplifier's P half on the left and its N half as the mirror image on the right, the
    devices shared by both halves on the axis, and the control logic in rows of its own above."""
    twins = twin_nets(block)

    def twin(piece):
        nets = [twins.get(net, net) for net in piece.nets]
        if not piece.device:
            return Piece("", piece.kind, piece.params, nets)
        device = get(piece.device)
        wanted = [twins.get(net, net) for net in device.nets]
        found = [d.name for d in devices if d.kind == device.kind and d.params == device.params and d.nets == wanted]
        if len(found) != 1:
            raise LayoutError(f"{block}: {piece.device} has no twin")
        return Piece(found[0], piece.kind, piece.params, nets)

    def row(left, centre=()):
        return "mos", MirroredRow(left, list(centre), [twin(piece) for piece in left])

    # The input pair in eight pieces, ABBABAAB with dummies, keeps one centroid for both
    # devices and makes each piece the mirror image of its twin.
    a, b = split(get("XMINP"), 4), split(get("XMINN"), 4)
    sources = split(get("XMSRCP"), 4)
    rows = [
        row(pieces("XMTAILP", "XSTAILP") + [end_dummy(a[0]), a[0], b[0], b[1], a[1]]),
        row(pieces("XMCMP", "XMSINKP", "XSSINKP", "XMNCP", "XSINNERP", "XSOUTPN"), pieces("XRDEG")),
        row(pieces("XMPCP", "XSOUTPP", "XCCMP"), pieces("XSFOLD")),
        row(sources[:2] + pieces("XSSRCP")),
        row(sources[2:]),
    ]
    placed = {piece.device for _, mirrored in rows for piece in members(mirrored)}
    return rows + default_rows(devices, placed, ROW_WIDTH)


# drawing

@dataclasses.dataclass
class PlacedRow:
    kind: str
    pieces: list
    footprints: list
    xs: list
    wells: list = dataclasses.field(default_factory=list)
    y: float = 0.0
    height: float = 0.0


def extent(row):
    return (min(x + f.box[0] for f, x in zip(row.footprints, row.xs)),
            max(x + f.box[2] for f, x in zip(row.footprints, row.xs)))


def shift(row, dx):
    row.xs = [x + dx for x in row.xs]
    row.wells = [(x0 + dx, x1 + dx, first, last) for x0, x1, first, last in row.wells]


class Drawing:
    def __init__(self, block, devices, ports, folder):
        self.block = block
        self.devices = devices
        self.ports = ports
        self.folder = folder
        self.top = gdstk.Cell(block)
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.twins = twin_nets(block)

    def pcell_name(self, kind, params):
        if kind in ("nmos", "pmos"):
            return f"{kind}_w{params['w']}_l{params['l']}_ng{params['ng']}".replace(".", "p")
        if kind in ("ptap1", "ntap1"):
            return kind
        return f"{kind}_w{params['w']}_l{params['l']}".replace(".", "p")

    def build(self, rows):
        variants = {}
        for kind, pieces in rows:
            for piece in members(pieces):
                variants[self.pcell_name(piece.kind, piece.params)] = (piece.kind, piece.params)
        variants["ptap1"] = ("ptap1", {})
        variants["ntap1"] = ("ntap1", {})
        pcells = make_pcells(variants, self.folder)
        missing = set(variants) - set(pcells)
        if missing:
            raise LayoutError(f"PCells not written: {sorted(missing)}")
        # The tap PCell draws nBuLay, which the deck merges with the nBuLay it derives from a wide
        # well into shapes under its width rule, so the well tie goes without it.
        for cell in [pcells["ntap1"], *pcells["ntap1"].dependencies(True)]:
            cell.filter([LAYER["nbulay"]])
        for cell in pcells.values():
            self.library.add(cell, *cell.dependencies(True))

        placed = []
        self.count = 0
        for kind, pieces in rows:
            if isinstance(pieces, MirroredRow):
                placed.append(self.place_mirrored(kind, pieces, pcells))
            else:
                placed.append(self.place_row(kind, pieces, pcells))
                if self.twins:
                    low, high = extent(placed[-1])
                    shift(placed[-1], -(low + high) / 2)
        self.rows = placed
        self.route()

    def footprint(self, piece, pcells, count=1):
        self.count += 1
        name = f"{self.block}_d{self.count}"
        pcell = pcells[self.pcell_name(piece.kind, piece.params)]
        if piece.kind in ("nmos", "pmos") and self.twins.get(piece.nets[0]) == piece.nets[2]:
            # a switch between a P net and its twin sits on the axis, and its two sides go down
            # far enough apart for each net's track to stop short of the axis
            return mos_footprint(name, piece.kind, pcell, piece.nets, apart=0.35)
        if piece.kind in ("nmos", "pmos"):
            return mos_footprint(name, piece.kind, pcell, piece.nets)
        if piece.kind == "rppd" and self.twins.get(piece.nets[0]) == piece.nets[1]:
            return rppd_across_footprint(name, pcell, piece.nets)
        if piece.kind == "rppd":
            return rppd_footprint(name, piece.params, pcell, piece.nets)
        return cmim_footprint(name, count, piece.params, pcell, piece.nets)

    @staticmethod
    def banks(pieces):
        """Runs of capacitor units with the same size and nets, as (piece, count)."""
        grouped = []
        for piece in pieces:
            last = grouped[-1] if grouped else None
            if (last and piece.kind == "cmim" and last[0].kind == "cmim" and last[0].nets == piece.nets
                    and last[0].params["w"] == piece.params["w"] and last[0].params["l"] == piece.params["l"]
                    and (last[1] + 1) * (piece.params["w"] + MIM_SPACE) <= ROW_WIDTH):
                grouped[-1] = (last[0], last[1] + 1)
            else:
                grouped.append((piece, 1))
        return grouped

    def place_row(self, kind, pieces, pcells):
        """Left to right; each run of PMOS gets a well that starts with a tap, and a substrate
        tap comes before any NMOS that would be more than TIE_REACH from the last one."""
        row = PlacedRow(kind, pieces, [], [])
        x = 0.0
        since_ptap = since_ntap = TIE_REACH
        well = None

        def put(footprint, gap):
            nonlocal x, since_ptap, since_ntap
            row.footprints.append(footprint)
            row.xs.append(x - footprint.box[0])
            step = footprint.box[2] - footprint.box[0] + gap
            x += step
            since_ptap += step
            since_ntap += step
            return step

        def tie(pcell, net):
            self.count += 1
            return tie_footprint(f"{self.block}_tie{self.count}", pcells[pcell], net)

        def close_well():
            nonlocal well
            put(tie("ntap1", "VDD"), DEVICE_GAP)
            well[1] = x - DEVICE_GAP
            row.wells.append(tuple(well[:2]) + (well[2], len(row.footprints)))
            well = None

        has_nmos = any(piece.kind == "nmos" for piece in pieces)
        for piece, count in self.banks(pieces):
            wide = piece_width(piece)
            if piece.kind == "pmos":
                if well is None and has_nmos and since_ptap > 2.0:
                    put(tie("ptap1", "VSS"), DEVICE_GAP)
                    since_ptap = 0.0
                if well is None or since_ntap + wide > TIE_REACH:
                    if well is None:
                        well = [x, None, len(row.footprints)]
                    put(tie("ntap1", "VDD"), DEVICE_GAP)
                    since_ntap = 0.0
            else:
                if well is not None:
                    close_well()
                if piece.kind == "nmos" and since_ptap + wide > TIE_REACH:
                    put(tie("ptap1", "VSS"), DEVICE_GAP)
                    since_ptap = 0.0
            put(self.footprint(piece, pcells, count), MIM_GAP if piece.kind == "cmim" else DEVICE_GAP)
        if well is not None:
            close_well()
        elif has_nmos and since_ptap > 2.0:
            put(tie("ptap1", "VSS"), DEVICE_GAP)
        return row

    def place_mirrored(self, kind, row, pcells):
        """The left half placed as a plain row, the centre pieces as a row of their own on the
        axis, and the left half's footprints reflected onto the right with their twins' nets."""
        left = self.place_row(kind, row.left, pcells)
        shift(left, -extent(left)[1] - DEVICE_GAP / 2)
        if row.centre:
            centre = self.place_row(kind, row.centre, pcells)
            low, high = extent(centre)
            shift(centre, -(low + high) / 2)
            shift(left, low - (low + high) / 2 - DEVICE_GAP / 2)
            # pieces on the axis face their P terminals to the P half
            for index, (footprint, x) in enumerate(zip(centre.footprints, centre.xs)):
                middle = (footprint.box[0] + footprint.box[2]) / 2
                if any(t.net in self.twins and t.net.endswith("P") and t.x > middle for t in footprint.terminals):
                    centre.footprints[index] = mirror(footprint, {})
                    centre.xs[index] = x + footprint.box[0] + footprint.box[2]
        else:
            centre = PlacedRow(kind, [], [], [])
        count = len(left.footprints) + len(centre.footprints)
        placed = PlacedRow(kind, members(row), left.footprints + centre.footprints, left.xs + centre.xs,
                           left.wells + [(x0, x1, first + len(left.footprints), last + len(left.footprints))
                                         for x0, x1, first, last in centre.wells])
        placed.footprints += [mirror(footprint, self.twins) for footprint in left.footprints]
        placed.xs += [-x for x in left.xs]
        placed.wells += [(-x1, -x0, first + count, last + count) for x0, x1, first, last in left.wells]
        return placed

    def crossing(self, channel):
        """P nets of the pairs whose terminals in this channel lie on both sides of the axis."""
        found = set()
        for net, hits in channel.items():
            twin = self.twins.get(net)
            if net.endswith("P") and twin in channel:
                xs = [t.x + x for t, x, _ in hits] + [-(t.x + x) for t, x, _ in channel[twin]]
                if max(xs) > -0.3:
                    found.add(net)
        return found

    def twin_tracks(self, index, intervals, trunk_x, sensitive):
        """Sensitive tracks of one channel in a mirrored block, as lists of (low, high, key) that
        share one track, and the jogs between them. A P net and its N twin get mirrored spans on
        one track, and a sensitive net of both halves has a track of its own. A crossing pair is
        drawn in halves instead: the P net's left half shares a track with the N net's right half
        and the other way round, and each net's two halves meet on a short link track of its own
        just below, through Metal4 jogs next to the axis."""
        channel = self.channels[index]
        span = {net: (low, high) for low, high, net in intervals}
        gates = [abs(t.x + x) for hits in channel.values() for t, x, _ in hits if t.layer == "metal4"]
        free = (x for x in (-0.45 - 0.5 * k for k in itertools.count())
                if all(abs(-x - gate) >= 0.5 for gate in gates))
        groups, quiet, jogs = [], [], []
        for low, high, net in intervals:
            twin = self.twins.get(net)
            if twin is None and net in sensitive:
                quiet.append([(low, high, net)])
            if not net.endswith("P") or twin is None:
                continue
            if net not in self.split[index]:
                low, high = min(low, -span[twin][1]), max(high, -span[twin][0])
                pair = [(low, high, net), (-high, -low, twin)]
                quiet += [pair] if high <= -0.15 else [pair[:1], pair[1:]]
                continue
            xs = {name: [t.x + x for t, x, _ in channel[name]] for name in (net, twin)}
            jog = {net: next(free), twin: next(free)}
            links, halves = [], []
            for near, far in ((net, twin), (twin, net)):
                # near's left half and far's right half, mirrored
                found = [x for x in xs[near] if x < 0] + [-x for x in xs[far] if x > 0]
                if not found:
                    raise LayoutError(f"{self.block}: {near} crosses the axis with no left half")
                high = max(found + [jog[near]]) + self.reach
                if high > -0.15:
                    raise LayoutError(f"{self.block}: {near} has a terminal on the axis")
                low = min(found) - self.reach
                if near == net and net in trunk_x:
                    low = min(low, trunk_x[net][0] - 0.3)
                halves.append([(low, high, (near, "left")), (-high, -low, (far, "right"))])
                links.append([(jog[near] - self.reach, -jog[far] + self.reach, (near, "link"))])
                jogs += [(near, jog[near], "left"), (near, -jog[far], "right")]
            # the link of each pair that lies lower alternates, so the jogs come out even
            groups += (links if len(groups) % 8 == 0 else links[::-1]) + halves
        quiet.sort(key=lambda shared: shared[0][0])
        return groups + quiet, jogs

    def route(self):
        rows = self.rows
        sensitive = SENSITIVE.get(self.block, set())

        # channel k lies below row k and takes every terminal of that row
        channels = [dict() for _ in rows]
        for index, row in enumerate(rows):
            for footprint, x in zip(row.footprints, row.xs):
                for terminal in footprint.terminals:
                    channels[index].setdefault(terminal.net, []).append((terminal, x, index))
        appearances = {}
        for index, channel in enumerate(channels):
            for net in channel:
                appearances.setdefault(net, set()).add(index)
        missing_ports = [port for port in self.ports if port not in appearances]
        if missing_ports:
            raise LayoutError(f"{self.block}: ports with no device terminal: {missing_ports}")
        self.channels = channels
        self.split = [self.crossing(channel) if self.twins else set() for channel in channels]
        halves = [split | {self.twins[net] for net in split} for split in self.split]
        trunk_nets = sorted(net for net, found in appearances.items() if len(found) > 1)

        # Trunks run in lanes left of the rows, each only from the lowest to the highest channel
        # of its net, and lanes are shared by left edge over those spans. Sensitive nets take the
        # lanes nearest the rows, with an empty lane either side. In a mirrored block the N nets
        # take the mirrored lanes right of the rows, and a shared net has a trunk on each side.
        left = min(x + f.box[0] for row in rows for f, x in zip(row.footprints, row.xs))
        leftward = {net for net in sensitive if not (net in self.twins and net.endswith("N"))}
        if self.twins:
            left = -max(max(-low, high) for low, high in map(extent, rows))
        spans = sorted(((min(appearances[n]), max(appearances[n]), n) for n in trunk_nets),
                       key=lambda item: (item[2] not in leftward, item[0], item[2]))
        quiet = [net for _, _, net in spans if net in leftward]
        lane_of = {net: 2 * index + 1 for index, net in enumerate(quiet)}
        lanes = [float("inf")] * (2 * len(quiet) + 1) if quiet else []
        for low, high, net in spans:
            if net in sensitive:
                continue
            for number_, end in enumerate(lanes):
                if end < low:
                    lanes[number_] = high
                    lane_of[net] = number_
                    break
            else:
                lanes.append(high)
                lane_of[net] = len(lanes) - 1
        trunk_x = {net: [left - 2.0 - lane * TRUNK_PITCH] for net, lane in lane_of.items()}
        if self.twins:
            for net in trunk_nets:
                twin = self.twins.get(net)
                if twin and net.endswith("N"):
                    if twin not in trunk_x:
                        raise LayoutError(f"{self.block}: {net} has a trunk and its twin has none")
                    trunk_x[net] = [-trunk_x[twin][0]]
                elif twin is None:
                    trunk_x[net] = trunk_x[net] + [-trunk_x[net][0]]

        # Tracks by left edge; a sensitive net has a track to itself with empty tracks either side.
        # In a mirrored block a track ends 0.15 past its last via, which still keeps the via's
        # end enclosure, so that a P track next to the axis can share its track with its twin.
        self.reach = reach = 0.15 if self.twins else 0.3
        assignments, self.jogs = [], []
        for index, channel in enumerate(channels):
            intervals = []
            for net, hits in channel.items():
                xs = [t.x + x for t, x, _ in hits]
                low, high = min(xs) - reach, max(xs) + reach
                if net in trunk_x:
                    low = min([low] + [xt - 0.3 for xt in trunk_x[net]])
                    high = max([high] + [xt + 0.3 for xt in trunk_x[net]])
                if high - low < 0.8:
                    high = low + 0.8
                intervals.append((low, high, net))
            intervals.sort()
            chosen = {}
            quiet = [[item] for item in intervals if item[2] in sensitive]
            if self.twins:
                quiet, jogs = self.twin_tracks(index, intervals, trunk_x, sensitive)
                self.jogs.append(jogs)
            # nets that must stay away from other quiet tracks take the slots nearest their row
            quiet.sort(key=lambda shared: any(key in NEAR_ROW.get(self.block, ()) for *_, key in shared))
            for number_, shared in enumerate(quiet):
                for low, high, key in shared:
                    chosen[key] = (2 * number_ + 1, low, high)
            tracks = [float("inf")] * (2 * len(quiet) + 1) if quiet else []
            for low, high, net in intervals:
                if net in chosen or net in halves[index]:
                    continue
                for number_, end in enumerate(tracks):
                    if end + 0.5 <= low:
                        tracks[number_] = high
                        chosen[net] = (number_, low, high)
                        break
                else:
                    tracks.append(high)
                    chosen[net] = (len(tracks) - 1, low, high)
            assignments.append((len(tracks), chosen))

        self.assignments, self.trunk_x, self.appearances = assignments, trunk_x, appearances

        # channels and rows stacked upwards
        y = 0.0
        channel_y = []
        for index, row in enumerate(rows):
            count, _ = assignments[index]
            base = y + CHANNEL_MARGIN
            channel_y.append(base)
            y = base + max(count - 1, 0) * TRACK_PITCH + CHANNEL_MARGIN
            bottom = min(f.box[1] for f in row.footprints)
            top = max(f.box[3] for f in row.footprints)
            row.y = y - bottom
            row.height = top - bottom
            y += top - bottom
        self.height = y

        # devices and wells
        for row in rows:
            for footprint, x in zip(row.footprints, row.xs):
                if footprint.mirrored:
                    self.top.add(gdstk.Reference(footprint.cell, (x, row.y), rotation=math.pi, x_reflection=True))
                else:
                    self.top.add(gdstk.Reference(footprint.cell, (x, row.y)))
            for x0, x1, first, last in row.wells:
                members = row.footprints[first:last]
                y0 = row.y + min(f.box[1] for f in members)
                y1 = row.y + max(f.box[3] for f in members)
                rect(self.top, LAYER["nwell"], x0, y0, x1, y1)

        # tracks, drops and trunks
        self.wire_um = {}

        def wire(net, layer, x0, y0, x1, y1):
            rect(self.top, LAYER[layer], x0, y0, x1, y1)
            self.wire_um[net] = self.wire_um.get(net, 0.0) + max(abs(x1 - x0), abs(y1 - y0))

        def side(x):
            return "left" if x < 0 else "right"

        def net_of(key):
            return key if isinstance(key, str) else key[0]

        track_y = {}
        for index, (count, chosen) in enumerate(assignments):
            for key, (number_, low, high) in chosen.items():
                yt = channel_y[index] + number_ * TRACK_PITCH
                track_y[(index, key)] = yt
                wire(net_of(key), "metal3", low, yt - WIRE / 2, high, yt + WIRE / 2)
            for net, hits in channels[index].items():
                for terminal, x, row_index in hits:
                    xt = terminal.x + x
                    yt = track_y[(index, (net, side(xt)) if net in halves[index] else net)]
                    ys = terminal.y + rows[row_index].y
                    wire(net, terminal.layer, xt - WIRE / 2, yt - 0.145, xt + WIRE / 2, ys)
                    via(self.top, "via2" if terminal.layer == "metal2" else "via3", xt, yt)
        for index, jogs in enumerate(self.jogs):
            for net, xt, half in jogs:
                low, high = sorted((track_y[(index, (net, half))], track_y[(index, (net, "link"))]))
                wire(net, "metal4", xt - WIRE / 2, low - 0.145, xt + WIRE / 2, high + 0.145)
                via(self.top, "via3", xt, low)
                via(self.top, "via3", xt, high)
        for net, xs in trunk_x.items():
            levels = [track_y[(index, (net, side(xs[0])) if net in halves[index] else net)] for index in appearances[net]]
            for xt in xs:
                low, high = min(levels), max(levels)
                wire(net, "metal4", xt - WIRE / 2, low - 0.36, xt + WIRE / 2, high + 0.36)
                for level in levels:
                    via(self.top, "via3", xt, level)

        # port labels on the left end of each port's lowest track
        for port in self.ports:
            index = min(appearances[port])
            key = min((key for key in assignments[index][1] if net_of(key) == port),
                      key=lambda key: assignments[index][1][key][1])
            _, low, _ = assignments[index][1][key]
            yt = track_y[(index, key)]
            rect(self.top, (LAYER["metal3"][0], PIN_DATATYPE), low, yt - WIRE / 2, low + 0.6, yt + WIRE / 2)
            self.top.add(gdstk.Label(port, (low + 0.3, yt), layer=LAYER["metal3"][0], texttype=TEXT_DATATYPE))
        for row in rows:
            for footprint in row.footprints:
                if footprint.cell not in self.library.cells:
                    self.library.add(footprint.cell)
        self.library.add(self.top)

    def write(self, path):
        self.library.write_gds(str(path))


def draw(block, out_folder):
    netlist = ROOT / "spice" / f"{block}.spice"
    subcircuits = read_subcircuits(netlist)
    devices = flatten(subcircuits, block)
    ports = subcircuits[block].ports
    rows = plan(block, devices)
    counted = {}
    for _, row in rows:
        for piece in members(row):
            if piece.device:
                counted[piece.device] = counted.get(piece.device, 0) + 1
    for device in devices:
        if device.name not in counted:
            raise LayoutError(f"{block}: {device.name} is not placed")
    out_folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        drawing = Drawing(block, devices, ports, pathlib.Path(scratch))
        drawing.build(rows)
    path = out_folder / f"{block}.gds"
    drawing.write(path)
    return path, drawing


# picture

SHOWN = (("nwell", "#d9ead3"), ("activ", "#6aa84f"), ("poly", "#cc0000"), ("metal1", "#3d85c6"),
         ("metal2", "#e69138"), ("metal3", "#8e7cc3"), ("metal4", "#45818e"), ("metal5", "#999999"),
         ("topmetal1", "#bf9000"))


def picture(drawing, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.collections
    import matplotlib.pyplot as plt

    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    scale = 9.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=(max(3.0, (x1 - x0) * scale + 1), max(3.0, (y1 - y0) * scale + 1)))
    for layer, colour in SHOWN:
        number_, datatype = LAYER[layer]
        polygons = drawing.top.get_polygons(depth=None, layer=number_, datatype=datatype)
        collection = matplotlib.collections.PolyCollection([p.points for p in polygons], facecolors=colour,
                                                            edgecolors="none", alpha=0.55, label=layer)
        axes.add_collection(collection)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{drawing.block}, {x1 - x0:.0f} x {y1 - y0:.0f} um, drawn by tools/layout_core.py", fontsize=9)
    axes.legend(loc="upper right", fontsize=6, framealpha=0.8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", default="", help="folder for a picture of each block")
    args = parser.parse_args(argv)
    for block in args.blocks:
        if block not in BLOCKS:
            raise SystemExit(f"layout_core: unknown block {block!r}; known: {', '.join(BLOCKS)}")
        path, drawing = draw(block, ROOT / args.out)
        print(f"{block}: {path} {len(drawing.rows)} rows, {drawing.height:.1f} um high")
        if args.png:
            png = ROOT / args.png / f"layout_{block}.png"
            picture(drawing, png)
            print(f"{block}: {png}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"layout_core: {error}")
