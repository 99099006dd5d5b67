# ------------------------------------------------------------------------------
# run_crossings.py : each block's short bench at the crossed corners
# ------------------------------------------------------------------------------
"""Runs the benches below at every corner of records/crossings.toml with
`signoff sim`, and writes records/crossings.md (this script is its generator).
With --collect it only rewrites the record from the runs already under
build/crossings."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/crossings.toml"
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "records" / "crossings.md"
WORKERS = 8

# bench, block it stands for, corners (None: every crossed corner)
BENCHES = [
    ("loop_preamp", "preamp", None),
    ("loop_shaper", "shaper", None),
    ("baseline", "buffer", None),
    ("bias_wakeup", "biasgen", None),
    ("loop_replica", "replica", None),
    ("headroom", "replica", None),
    ("pulse_fast", "channel", None),
    ("pulse_slow", "channel", None),
    ("enc", "channel", ["ff_hot_low_supply"]),
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(bench, corner, again=True):
    """Figures of every run folder of the bench at the corner (the corner itself and any
    temperatures that rows add). signoff sim exits non-zero on a missed row too, so only a
    run that printed no figure counts as failed."""
    folder = OUT / f"{corner}.{bench}"
    output = ""
    if again:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                   "-j", "1", "--out", str(folder.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout + result.stderr
    rows = []
    for log in sorted((folder / "spec" / bench).glob(f"{corner}*/post.log")):
        figures = []
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.append((match.group(1), float(match.group(2))))
        extra = log.parent.name[len(corner) + 1:]
        where = f"{corner} {extra.replace('_', '=', 1)}" if extra else corner
        rows.append((where, figures))
    if not rows or not all(figures for _, figures in rows):
        return bench, corner, None, output[-400:]
    return bench, corner, rows, ""


def main():
    again = "--collect" not in sys.argv[1:]
    names = corners()
    jobs = [(bench, corner) for bench, _, only in BENCHES for corner in (only or names)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job, again=again), jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    blocks = {bench: block for bench, block, _ in BENCHES}
    lines = ["# Crossed corners", "",
             f"Written by records/run_crossings.py on {date.today().isoformat()} at commit {commit}, from",
             f"`signoff sim {CONFIG} BENCH --corner CORNER --samples 0`, with the blocks as configured in",
             "signoff/channel.toml. The corners are defined in records/crossings.toml. A run that gave no",
             "figure is listed as failed.", "",
             "| Bench | Block | Corner | Figures |", "|---|---|---|---|"]
    failed = 0
    for bench, corner, rows, error in results:
        if rows is None:
            failed += 1
            text = "failed: " + " ".join(error.split())[-200:].replace("|", "/")
            lines.append(f"| {bench} | {blocks[bench]} | {corner} | {text} |")
            continue
        for where, figures in rows:
            text = ", ".join(f"{name} = {value:.4g}" for name, value in figures)
            lines.append(f"| {bench} | {blocks[bench]} | {where} | {text} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}: {len(results)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
