"""Shared part of the post steps that add the control's figure to the one in a deck's log."""

import pathlib
import re
import sys


class PostError(RuntimeError):
    pass


def log_figure(log, name):
    values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise PostError(f"expected one '{name} = ...' line in the deck's log, found {len(values)}")
    return float(values[0])


def run(tool, argv, names, logic, note, errors=()):
    """Read the analog figure from the deck's log, add logic(folder) and print both and the sum.

    names: (analog figure in the log, logic figure, total figure); note: a line saying what
    the logic figure is.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: {tool}.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    analog_name, logic_name, total_name = names
    try:
        log_path = folder / "run.log"
        if not log_path.is_file():
            raise PostError(f"missing {log_path}")
        analog = log_figure(log_path.read_text(), analog_name)
        part = logic(folder)
    except (PostError, *errors) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print(f"* {note}")
    print(f"{logic_name} = {part:.6g}")
    print(f"{total_name} = {analog + part:.6g}")
    return 0
