#!/usr/bin/env python3
"""Simulation netlist of a drawn block from Magic's extraction: fingers merged, small couplings grounded.

Magic writes one transistor per finger and a coupling capacitor between nearly every pair of
nets. We merge transistors that share every terminal, length and model into one device with ng
fingers, merge parallel MIM units, and move each coupling under GROUND_BELOW to ground on both
of its nets, so the total capacitance on every net is kept.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

GROUND_BELOW = 1e-15
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "l", "ng", "ad", "as", "pd", "ps")    # other parameters, such as pre_layout, are kept


class ReduceError(RuntimeError):
    pass


def value(text):
    try:
        return kit.spice_number(text)
    except ValueError as error:
        raise ReduceError(str(error)) from None


def parse(text):
    """Returns (header, mos, mim, couplings, others, ground) of one flat subcircuit."""
    lines = [line for line in text.splitlines() if line.strip()]
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReduceError("expected exactly one .subckt ... .ends")
    header = lines[starts[0]]
    ports = header.split()[2:]
    ground = "VSS" if "VSS" in ports else None
    if ground is None:
        raise ReduceError("the subcircuit has no VSS port to ground couplings on")
    mos, mim, couplings, others = {}, {}, [], []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if line.startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            params = dict(w.split("=", 1) for w in words[6:])
            drain, gate, source, bulk = words[1:5]
            extra = " ".join(f"{name}={params[name]}" for name in sorted(params) if name not in SUMMED)
            key = (words[5], value(params["l"]), gate, bulk, frozenset((drain, source)), extra)
            entry = mos.setdefault(key, {"nets": (drain, gate, source, bulk), "w": 0.0, "ng": 0,
                                         "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": extra})
            entry["w"] += value(params["w"])
            entry["ng"] += int(params.get("ng", "1"))
            for name in ("ad", "as", "pd", "ps"):
                entry[name] += value(params.get(name, "0"))
        elif words[0][0] in "Xx" and len(words) > 3 and words[3] == "cap_cmim":
            params = dict(w.split("=", 1) for w in words[4:])
            key = (words[1], words[2], params["w"], params["l"])
            mim[key] = mim.get(key, 0) + int(params.get("m", "1"))
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise ReduceError(f"can't read the capacitor line {line!r}")
            couplings.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "XxRr":
            others.append(line)
        else:
            raise ReduceError(f"unknown line {line!r}")
    return header, mos, mim, couplings, others, ground


def reduce(text, ground_below=GROUND_BELOW):
    header, mos, mim, couplings, others, ground = parse(text)
    out = [f"* {header.split()[1]}, reduced from Magic's extraction by tools/reduce_extracted.py", header]
    def order(item):
        model, length, gate, bulk, ends, extra = item[0]
        return model, length, gate, bulk, sorted(ends), extra

    for index, ((model, length, *_), entry) in enumerate(sorted(mos.items(), key=order)):
        drain, gate, source, bulk = entry["nets"]
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={entry['w'] * 1e6:.4g}u "
                   f"l={length * 1e6:.4g}u ng={entry['ng']} ad={entry['ad']:.4g} as={entry['as']:.4g} "
                   f"pd={entry['pd']:.4g} ps={entry['ps']:.4g} {entry['extra']}".rstrip())
    for index, ((top, bottom, width, length), count) in enumerate(sorted(mim.items())):
        out.append(f"XC{index} {top} {bottom} cap_cmim w={width} l={length} m={count}")
    out += others
    grounded = {}
    kept = 0
    for first, second, capacitance in couplings:
        if capacitance >= ground_below or ground in (first, second):
            if first != second:
                kept += 1
                out.append(f"Cw{kept} {first} {second} {capacitance:.5g}")
            continue
        for net in (first, second):
            grounded[net] = grounded.get(net, 0.0) + capacitance
    for index, (net, capacitance) in enumerate(sorted(grounded.items())):
        if net != ground:
            out.append(f"Cg{index} {net} {ground} {capacitance:.5g}")
    out.append(f".ends {header.split()[1]}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's netlist from signoff extract")
    parser.add_argument("target")
    parser.add_argument("--ground-below", type=float, default=GROUND_BELOW, help="F")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.source)
    if not source.is_file():
        raise ReduceError(f"no extracted netlist {source}")
    text = reduce(source.read_text(), args.ground_below)
    pathlib.Path(args.target).write_text(text)
    print(f"{args.target}: {text.count(chr(10))} lines")


if __name__ == "__main__":
    try:
        main()
    except ReduceError as error:
        sys.exit(f"reduce_extracted: {error}")
