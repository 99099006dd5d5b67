# ------------------------------------------------------------------------------
# run_crossings.py : each block's short bench at the crossed corners
# ------------------------------------------------------------------------------
"""Runs the benches below at every corner of records/crossings.toml with
`signoff sim`, and writes records/crossings.md (this script is its generator)."""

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


def run(bench, corner):
    folder = OUT / f"{corner}.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder / "spec" / bench / corner / "post.log"
    figures = []
    if log.is_file():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.append((match.group(1), float(match.group(2))))
    if result.returncode or not figures:
        return bench, corner, None, (result.stdout + result.stderr)[-400:]
    return bench, corner, figures, ""


def main():
    names = corners()
    jobs = [(bench, corner) for bench, _, only in BENCHES for corner in (only or names)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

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
    for bench, corner, figures, error in results:
        if figures is None:
            failed += 1
            text = "failed: " + " ".join(error.split())[-200:].replace("|", "/")
        else:
            text = ", ".join(f"{name} = {value:.4g}" for name, value in figures)
        lines.append(f"| {bench} | {blocks[bench]} | {corner} | {text} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}: {len(results)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
