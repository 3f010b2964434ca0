# ==============================================================================
# netlist.py    parent netlists and kit cells for command benches
# ==============================================================================
"""Builds the netlist that a command bench includes beside signoff's cells.

Signoff hands over the leaf cells in $SIGNOFF_NETLIST. The parents (top,
subtractor, sample-and-hold) are inlined here with their includes of leaf
cells dropped, and the sky130_fd_sc_hd cells that they name are copied from
the kit's SPICE.
"""

import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def inline(path, leaf_names, seen=None):
    """Text of a parent file with its includes inlined, leaf cells left out."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()
    if subckt_names(text) & leaf_names:
        return ""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(inline(path.parent / match.group(1), leaf_names, seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cells(names):
    """The named sky130_fd_sc_hd subcircuits, copied from the kit's SPICE."""
    wanted = {name.lower() for name in names}
    found, keep, lines = set(), False, []
    for line in KIT_CELLS.read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in wanted:
            keep = True
            found.add(match.group(1).lower())
        if keep:
            lines.append(line)
            if ENDS.match(line):
                keep = False
    missing = wanted - found
    if missing:
        raise RuntimeError(f"kit cells not found: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def used_kit_cells(text):
    return sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) - subckt_names(text))


def build(parents, leaf_netlist, extra_text=""):
    """Parents inlined, kit cells appended; leaf cells come from signoff."""
    leaf_names = subckt_names(pathlib.Path(leaf_netlist).read_text())
    body = "".join(inline(ROOT / parent, leaf_names) for parent in parents) + extra_text
    return body + kit_cells(used_kit_cells(body))


# ------------------------------------------------------------------------------
# Device count
# ------------------------------------------------------------------------------
def device_count(texts, top):
    """Kit devices under one subcircuit, counted through the hierarchy."""
    bodies, current = {}, None
    for text in texts:
        for raw in text.replace("\n+", " ").splitlines():
            line = raw.split("$", 1)[0].strip()
            match = SUBCKT.match(line)
            if match:
                current = match.group(1).lower()
                bodies[current] = []
            elif ENDS.match(line):
                current = None
            elif current and line[:1].lower() in "xmrc":
                bodies[current].append(line)

    def count(name, depth=0):
        total = 0
        for line in bodies.get(name, []):
            fields = [field for field in line.split() if "=" not in field]
            if len(fields) < 2:
                continue
            model = fields[-1].lower()
            if model.startswith("sky130_fd_pr__"):
                total += 1
            elif model in bodies and depth < 20:
                total += count(model, depth + 1)
        return total

    return count(top.lower())
