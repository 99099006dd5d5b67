# ------------------------------------------------------------------------------
# results.py : results table from the last sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/results.md and the results section of README.md (this script is
their generator) from build/signoff/channel/spec after `signoff run`."""

import csv
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "channel" / "spec"
PREAMP_SPEC = ROOT / "build" / "signoff" / "preamp" / "spec"
CROSSINGS = ROOT / "records" / "crossings.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN, END = "<!-- results: written by doc/results.py -->", "<!-- end of results -->"


def load(spec_folder=SPEC, limits=("channel.limits.toml", "channel.toml")):
    values = spec_folder / "values.csv"
    table = spec_folder / "table.md"
    if not values.is_file() or not table.is_file():
        raise SystemExit(f"no sign-off results under {SPEC}: run signoff run signoff/channel.toml first")

    figures = {}
    for entry in csv.DictReader(values.open()):
        figures.setdefault(entry["row"], []).append(entry)

    lines = [line for line in table.read_text().splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    summaries = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        summaries[cells[0].replace("\\|", "|")] = cells

    rows = []
    for spec in spec_rows(limits):
        summary = summaries.get(spec["about"])
        if summary is None:
            raise SystemExit(f"{table}: no row for {spec['name']}")
        rows.append((spec["name"], figures.get(spec["name"], []), summary))
    return rows


def spec_rows(limits):
    rows = []
    for name in limits:
        with open(ROOT / "signoff" / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def cell(entries, corner):
    """Every value printed at the corner, in bench order (fast range first where there are two),
    marked e where it comes from an extracted netlist."""
    picked = [entry for entry in entries if entry["where"] == corner]
    mark = " e" if any(entry.get("netlist", "schematic") != "schematic" for entry in picked) else ""
    return " / ".join(f"{float(entry['value']):.4g}" for entry in picked) + mark


def crossings():
    """Figures of records/crossings.md by bench.figure, as 'value (corner)'."""
    found = {}
    if not CROSSINGS.is_file():
        return found
    for line in CROSSINGS.read_text().splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) != 4 or cells[0] in ("Bench", "---") or cells[3].startswith("failed"):
            continue
        bench, _, corner, figures = cells
        for item in figures.split(", "):
            name, value = item.split(" = ")
            found.setdefault(f"{bench}.{name}", []).append(f"{float(value):.4g} ({corner})")
    return found


def others(entries):
    """Mismatch samples as a span; statistics and extra temperatures as they are."""
    picked = [entry for entry in entries if entry["where"] not in CORNERS]
    samples = [entry for entry in picked if entry["where"].split()[-2:-1] == ["sample"]]
    rest = [entry for entry in picked if entry["where"].split()[-2:-1] != ["sample"]]
    text = []
    for corner in dict.fromkeys(entry["where"].split()[0] for entry in samples):
        spread = [float(entry["value"]) for entry in samples if entry["where"].split()[0] == corner]
        text.append(f"{min(spread):.4g} to {max(spread):.4g}, {len(spread)} values of mismatch samples at {corner}")
    text += [f"{float(entry['value']):.4g} ({entry['where']})" for entry in rest]
    return ", ".join(text)


def pending():
    path = ROOT / "signoff" / "pending"
    lines = path.read_text().splitlines() if path.is_file() else []
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


def render(rows, when):
    out = [f"Figures of `signoff run` on signoff/channel.toml and signoff/preamp.toml on {when}. The channel",
           "rows simulate the extracted preamplifier with the other blocks on their schematics, which signoff",
           "reports as runs on the schematic, and a figure marked e comes from a run that it reports as",
           "extracted. Other runs lists mismatch, the temperature ends and the crossed",
           "corners of records/crossings.md, which is written by its own run. Status is signoff's verdict on",
           "the row. Where a bench prints a figure for each range, the fast range comes first.", "",
           "| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |",
           "|---|---|---|---|---|---|---|---|"]
    open_rows = pending()
    crossed = crossings()
    figures = {spec["name"]: spec["figure"] for spec in spec_rows(("channel.limits.toml", "channel.toml",
                                                                    "preamp.limits.toml"))
               if "samples" not in spec}
    for name, entries, summary in rows:
        limit, unit, status = summary[1], summary[3], summary[7]
        if f"channel:spec:{name}" in open_rows:
            status += ", open in signoff/pending"
        other = ", ".join(part for part in (others(entries), ", ".join(crossed.get(figures.get(name), [])))
                          if part)
        out.append(f"| {name} | {limit} | {unit} | {cell(entries, 'tt')} | {cell(entries, 'ss_cold')} "
                   f"| {cell(entries, 'ff_hot')} | {other} | {status} |")
    return "\n".join(out) + "\n"


def main():
    when = sys.argv[1] if len(sys.argv) > 1 else date.today().isoformat()
    rows = load()
    if (PREAMP_SPEC / "values.csv").is_file():
        rows += load(PREAMP_SPEC, ("preamp.limits.toml",))
    table = render(rows, when)
    (ROOT / "doc" / "results.md").write_text("# Sign-off results\n\n" + table)

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + BEGIN + "\n" + table + END + tail)
    print("wrote doc/results.md and the README results")


if __name__ == "__main__":
    main()
