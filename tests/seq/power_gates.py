#!/usr/bin/env python3
# ============================================================================
# power_gates.py
# Power-switch tasks for the sequencer's gate netlist
# ============================================================================

import argparse
import pathlib
import re
import sys

MODULE   = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(", re.MULTILINE)
STATE    = "int_fwire_IQ"


class PowerError(Exception):
    pass


def state_cells(library_text):
    """Kit cells that hold state: every cell with a timing-check notifier."""
    cells = {}
    starts = [(match.start(), match.group(1)) for match in MODULE.finditer(library_text)]
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(library_text)
        body = library_text[start:end]
        if re.search(r"\breg\s+notifier\b", body):
            cells[name] = re.search(rf"\b{STATE}\b", body) is not None
    if not cells:
        raise PowerError("cell library: no cell with a notifier")
    return cells


def flops(netlist_text, cells):
    """Instance names of every state cell in the gate netlist."""
    found = []
    for kind, name in INSTANCE.findall(netlist_text):
        if kind not in cells:
            continue
        if not cells[kind]:
            raise PowerError(f"{name}: cell {kind} holds state but has no {STATE} net to force")
        found.append(name)
    if not found:
        raise PowerError("gate netlist: no flop found")
    return found


def tasks(names, scope):
    """power_down forces each flop's state net unknown. power_up toggles the
    notifier, which drives the cell's state primitive to x, so no flop keeps
    the state it had before the sleep. A flop whose reset is asserted comes
    back at its reset value instead, because the primitive's reset row wins
    over the notifier."""
    lines = ["task automatic power_down;"]
    lines += [f"  force {scope}.{name}.{STATE} = 1'bx;" for name in names]
    lines += ["endtask", "", "task automatic power_up;"]
    lines += [f"  {scope}.{name}.notifier = {scope}.{name}.notifier !== 1'b1;" for name in names]
    lines += ["  #0;"]
    lines += [f"  release {scope}.{name}.{STATE};" for name in names]
    lines += ["endtask", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--library", required=True)
    parser.add_argument("--scope", default="sequencer")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        cells = state_cells(pathlib.Path(args.library).read_text())
        names = flops(pathlib.Path(args.netlist).read_text(), cells)
    except (OSError, PowerError) as error:
        print(f"power_gates: {error}", file=sys.stderr)
        return 1

    banner = "// " + "=" * 76
    header = [banner, f"// {pathlib.Path(args.output).name}",
              f"// Power switch over the {len(names)} flops of the gate netlist", banner, ""]
    pathlib.Path(args.output).write_text("\n".join(header) + "\n" + tasks(names, args.scope))
    print(f"power switch: {len(names)} flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
