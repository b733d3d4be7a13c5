#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import deck  # noqa: E402
from blemra import netlist  # noqa: E402

DECK = ROOT / "benches" / "sleep.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
FIGURES = ("vdda_offset_mv", "sleep_current_na", "vdd_sleep_na", "vret_sleep_na", "data_errors", "rbl_lost")


def main():
    parser = argparse.ArgumentParser(description="the sleep bench on the schematic tile at every corner, one run at a time")
    parser.add_argument("--out", default="/tmp/blemra-studies/sleep_corners")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    if out.is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    out.mkdir(parents=True, exist_ok=True)
    tile = netlist.write_tile("cell11t", ROOT / "tests" / "cases" / "sizes_cell11t.json",
                              ROOT / "tests" / "cases" / "sizes_periphery.json", 8, 8, "arr8x8", out / "arr8x8.spice")

    # Runs go one after another, so that the children's CPU time belongs to one corner.
    rows, worst = [], (None, "")
    for process in PROCESSES:
        for temp in TEMPERATURES:
            corner = f"{process}_{temp}".replace("-", "m")
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures = deck.run(DECK, tile, out / corner, corner=process, temp=temp)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            rows.append((corner, figures, seconds))
            if worst[0] is None or figures["vdda_offset_mv"] > worst[0]:
                worst = (figures["vdda_offset_mv"], corner)

    print("| corner | " + " | ".join(FIGURES) + " | CPU (s) |")
    print("|---" * (len(FIGURES) + 2) + "|")
    for corner, figures, seconds in rows:
        print(f"| {corner} | " + " | ".join(f"{figures[name]:g}" for name in FIGURES) + f" | {seconds:.2f} |")
    print(f"\nworst vdda_offset_mv {worst[0]:g} at {worst[1]}")


if __name__ == "__main__":
    main()
