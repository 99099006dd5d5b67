# ------------------------------------------------------------------------------
# extract.py : merged parasitic netlist of the drawn preamplifier
# ------------------------------------------------------------------------------
"""Extracts build/gds/preamp.gds with Magic, merges parallel fingers, and writes
build/extracted/merged/preamp.spice with the schematic's port order.

Magic's own netlist keeps every finger of the input array as a device, which
makes each channel transient about five times slower. ext2spice merges the
parallel fingers back into one device with M, and keeps every capacitance.

Magic takes the guard ring of each generated nfet cell as that cell's substrate,
and ext2spice turns every capacitance to a substrate node into a capacitance to
ground on the other node. For the Rf units in the isolated p-well that node is
IN, so the feedback, input-drain and input-ground capacitances of the drawn
input were lost. Their cells are read with the global substrate instead."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from preamp import GROUND, MAGICRC, OUTPUT, ROOT, cell_key, cell_names, expand, read_schematic  # noqa: E402

FOLDER = ROOT / "build" / "extracted" / "merged"
NETLIST = FOLDER / "preamp.spice"

EXTRACT = """gds read {gds}
load preamp
select top cell
extract path {folder}
extract all
quit -noprompt
"""

NETLIST_SCRIPT = """gds read {gds}
load preamp
select top cell
extract path {folder}
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o {raw}
quit -noprompt
"""


def magic(name, script):
    (FOLDER / f"{name}.tcl").write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}.tcl"],
                            cwd=FOLDER, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=900, env=dict(os.environ))
    return result.stdout + result.stderr


def isolated_cells(devices):
    """Cells of the nfets whose body is not the ground."""
    devices = expand(devices)
    names = cell_names(devices)
    return sorted({names[cell_key(d)] for d in devices if "nfet" in d["model"] and d["nets"][3] != GROUND})


def global_substrate(path):
    """Declares the cell's guard ring an ordinary node, on the global substrate."""
    if not path.is_file():
        sys.exit(f"magic wrote no {path.name}")
    lines = path.read_text().splitlines()
    local = [index for index, line in enumerate(lines) if line.startswith("substrate ")]
    if len(local) != 1:
        sys.exit(f"{path.name} has no single substrate line")
    fields = lines[local[0]].split()
    lines[local[0]] = "node " + " ".join(fields[1:])
    lines.insert(local[0] + 1, "substrate \"VSUBS\" 0 0 -1073741817 -1073741817 space" + " 0" * (len(fields) - 7))
    path.write_text("\n".join(lines) + "\n")


def femtofarads(text):
    """A capacitance as Magic writes it (0.10018p, 3.81286f or a bare 0) in fF."""
    units = {"a": 1e-3, "f": 1.0, "p": 1e3}
    if text[-1:].lower() in units:
        return float(text[:-1]) * units[text[-1:].lower()]
    return float(text) * 1e15


def main():
    if not OUTPUT.is_file():
        sys.exit(f"{OUTPUT.relative_to(ROOT)} is missing: run make layout first")
    FOLDER.mkdir(parents=True, exist_ok=True)
    raw = FOLDER / "preamp.raw.spice"
    for stale in list(FOLDER.glob("*.ext")) + [raw, NETLIST]:
        stale.unlink(missing_ok=True)
    ports, devices = read_schematic()
    log = magic("extract", EXTRACT.format(gds=OUTPUT, folder=FOLDER))
    for name in isolated_cells(devices):
        global_substrate(FOLDER / f"{name}.ext")
    log += magic("netlist", NETLIST_SCRIPT.format(gds=OUTPUT, folder=FOLDER, raw=raw))
    (FOLDER / "extract.log").write_text(log)
    if not raw.is_file():
        sys.exit(f"magic wrote no netlist; see {FOLDER.relative_to(ROOT)}/extract.log")

    lines = raw.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt preamp ")]
    if len(header) != 1:
        sys.exit("the extracted netlist has no single .subckt preamp line")
    found = lines[header[0]].split()[2:]
    if sorted(found) != sorted(ports):
        sys.exit(f"extracted ports {found} differ from the schematic's {ports}")
    lines[header[0]] = ".subckt preamp " + " ".join(ports)

    # Depending on the generated cell names, ext2spice can leave a cell's substrate
    # as a local node (dev19_nfet_01v8_lvt_1/VSUBS) instead of joining it to the
    # chip substrate, which is ground. Left floating, it would couple every node
    # with substrate capacitance to every other.
    joined = 0
    for index, line in enumerate(lines):
        words = line.split()
        if any(word.endswith("/VSUBS") for word in words):
            lines[index] = " ".join(GROUND if word.endswith("/VSUBS") else word for word in words)
            joined += 1
    if any("VSUBS" in line for line in lines):
        sys.exit("the extracted netlist keeps a substrate node that is not ground")

    # Magic lists the coupling capacitances in a different order and orientation
    # from one extraction to the next, with values that differ in the fifth
    # digit. The order of elements changes ngspice's numerics enough to move a
    # peaking time by a sample, so each capacitor is written with its nodes in
    # name order and its value to 1 aF, capacitors between the same two nodes
    # are summed, and the list is sorted by node pair.
    places = [index for index, line in enumerate(lines) if line.startswith(("C", "c"))]
    pairs = {}
    for index in places:
        words = lines[index].split("$")[0].split()
        try:
            if len(words) != 4:
                raise ValueError
            femto = femtofarads(words[3])
        except ValueError:
            sys.exit(f"unexpected capacitor line in the extracted netlist: {lines[index]}")
        key = tuple(sorted(words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + femto
    for number, (key, value) in enumerate(sorted(pairs.items())):
        lines[places[number]] = f"C{number} {key[0]} {key[1]} {value:.3f}f"
    lines = [line for index, line in enumerate(lines) if index not in places[len(pairs):]]
    NETLIST.write_text("\n".join(lines) + "\n")
    devices = sum(1 for line in lines if line.startswith(("X", "x")))
    capacitors = sum(1 for line in lines if line.startswith(("C", "c")))
    print(f"preamp: {devices} devices, {capacitors} capacitors, {joined} lines with a local substrate joined "
          f"to {GROUND}, {NETLIST.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
