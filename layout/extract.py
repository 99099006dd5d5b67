# ------------------------------------------------------------------------------
# extract.py : merged parasitic netlist of the drawn preamplifier
# ------------------------------------------------------------------------------
"""Extracts build/gds/preamp.gds with Magic, merges parallel fingers, and writes
build/extracted/merged/preamp.spice with the schematic's port order.

Magic's own netlist keeps every finger of the input array as a device, which
makes each channel transient about five times slower. ext2spice merges the
parallel fingers back into one device with M, and keeps every capacitance."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from preamp import MAGICRC, OUTPUT, ROOT, read_schematic  # noqa: E402

FOLDER = ROOT / "build" / "extracted" / "merged"
NETLIST = FOLDER / "preamp.spice"

SCRIPT = """gds read {gds}
load preamp
select top cell
extract path {folder}
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o {raw}
quit -noprompt
"""


def main():
    if not OUTPUT.is_file():
        sys.exit(f"{OUTPUT.relative_to(ROOT)} is missing: run make layout first")
    FOLDER.mkdir(parents=True, exist_ok=True)
    raw = FOLDER / "preamp.raw.spice"
    for stale in list(FOLDER.glob("*.ext")) + [raw, NETLIST]:
        stale.unlink(missing_ok=True)
    (FOLDER / "extract.tcl").write_text(SCRIPT.format(gds=OUTPUT, folder=FOLDER, raw=raw))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                            cwd=FOLDER, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=900, env=dict(os.environ))
    (FOLDER / "extract.log").write_text(result.stdout + result.stderr)
    if not raw.is_file():
        sys.exit(f"magic wrote no netlist; see {FOLDER.relative_to(ROOT)}/extract.log")

    ports, _ = read_schematic()
    lines = raw.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt preamp ")]
    if len(header) != 1:
        sys.exit("the extracted netlist has no single .subckt preamp line")
    found = lines[header[0]].split()[2:]
    if sorted(found) != sorted(ports):
        sys.exit(f"extracted ports {found} differ from the schematic's {ports}")
    lines[header[0]] = ".subckt preamp " + " ".join(ports)
    NETLIST.write_text("\n".join(lines) + "\n")
    devices = sum(1 for line in lines if line[:1] in "Xx")
    capacitors = sum(1 for line in lines if line[:1] in "Cc")
    print(f"preamp: {devices} devices, {capacitors} capacitors, {NETLIST.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
