#!/usr/bin/env python3

import json
import os
import re
import sys

CORNERS = ("typ", "slow")


def figures(log_path):
    """The critical charge of each search in a bench log, in fC, or a
    phrase for a search that ended at a bound."""
    found = {}
    with open(log_path) as log:
        for line in log:
            measured = re.match(r"^qcrit_(\S+)_fc = (\S+)$", line.strip())
            bound = re.match(r"^qcrit_(\S+): (no upset up to 1 pC|upset at .*)$", line.strip())
            if measured and measured.group(1) != "min":
                try:
                    found[measured.group(1)] = f"{float(measured.group(2)):.1f}"
                except ValueError:
                    sys.exit(f"seu_table: {log_path}: '{measured.group(2)}' is not a number")
            elif bound:
                found[bound.group(1)] = "none to 1 pC" if bound.group(2).startswith("no") else "under 0.1"
            elif line.startswith("qcrit_") and not line.startswith("qcrit_min_fc"):
                sys.exit(f"seu_table: {log_path}: the line '{line.strip()}' is not read")
    if not found:
        sys.exit(f"seu_table: no figure in {log_path}")
    return found


def spacings(report_path):
    """The least spacing of each node to a node of opposite sense, in um."""
    with open(report_path) as source:
        report = json.load(source)
    least = {}
    for entry in report["spacings"]:
        if entry["spacing_um"] is None:
            continue
        for node in entry["nodes"]:
            least[node] = min(least.get(node, entry["spacing_um"]), entry["spacing_um"])
    return least


def table(cell, spec_folder, harden_folder):
    corners = {corner: figures(os.path.join(spec_folder, f"seu_{cell}", corner, "command.log"))
               for corner in CORNERS}
    spacing = spacings(os.path.join(harden_folder, f"{cell}.json"))
    lines = [f".. list-table:: {cell}, critical charge in fC and spacing in um", "   :header-rows: 1", "",
             "   * - Node", "     - State", "     - Strike", "     - typ", "     - slow", "     - Spacing"]
    for name in sorted(corners["slow"]):
        node, state, sense = re.match(r"^(.*)_((?:[a-z]+[01]_?)+)_([np])$", name).groups()
        strike = "to VSS" if sense == "n" else "from its well"
        lines += [f"   * - {node}", f"     - {state.replace('_', ', ')}", f"     - {strike}",
                  f"     - {corners['typ'].get(name, 'not run')}", f"     - {corners['slow'][name]}",
                  f"     - {spacing[node]:.3f}" if node in spacing else "     - none"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: seu_table.py CELL SPEC_FOLDER HARDEN_FOLDER")
    print(table(*sys.argv[1:]))
