#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blemra import netlist, spice  # noqa: E402

DECK = ROOT / "benches" / "studies" / "header_droop.sp"
CORNERS = ("tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125", "sf_m40", "fs_125")
FIGURES = ("droop_mv", "q_after_write", "entry_ns", "wake_ns", "vdda_sleep")


def main():
    parser = argparse.ArgumentParser(description="header droop, entry and wake on the tile schematic")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="/tmp/blemra-studies/header_droop")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = netlist.write_tile("cell11t", ROOT / "tests" / "cases" / "sizes_cell11t.json",
                               ROOT / "tests" / "cases" / "sizes_periphery.json", 8, 8, "arr8x8", out / "arr8x8.spice")

    def run(corner):
        process, temp = corner.split("_")
        return spice.simulate(DECK, cells, out / corner, process, temp.replace("m", "-"), 1.2)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, CORNERS))
    print("| corner | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for corner, figures in zip(CORNERS, results):
        print(f"| {corner} | " + " | ".join(f"{figures[name]:.4g}" for name in FIGURES) + " |")


if __name__ == "__main__":
    main()
