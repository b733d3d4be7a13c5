#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import deck  # noqa: E402
from blemra import netlist  # noqa: E402

DECK = ROOT / "benches" / "sleep.sp"
RIGHT = "XMret VDDA GR VRET VDDA "
WRONG = "XMret VDDA GR1 VRET VDDA "  # GR1 is GR inverted, high while SLEEP is high


def main():
    parser = argparse.ArgumentParser(description="the sleep bench on the schematic tile with the retention switch "
                                                 "driven from the wrong sense (case S2)")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="/tmp/blemra-studies/sleep_wrong_sense")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    if out.is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    out.mkdir(parents=True, exist_ok=True)
    tile = netlist.write_tile("cell11t", ROOT / "tests" / "cases" / "sizes_cell11t.json",
                              ROOT / "tests" / "cases" / "sizes_periphery.json", 8, 8, "arr8x8", out / "arr8x8.spice")
    text = tile.read_text()
    if text.count(RIGHT) != 1:
        sys.exit(f"{tile} does not hold the retention switch line '{RIGHT.strip()}' exactly once")
    faulted = out / "arr8x8_wrong_sense.spice"
    faulted.write_text(text.replace(RIGHT, WRONG))

    # A run without an operating point is refused, and the log then holds what ngspice printed.
    folder = out / f"{arguments.process}_{arguments.temp:g}".replace("-", "m")
    try:
        deck.run(DECK, faulted, folder, corner=arguments.process, temp=arguments.temp)
        refused = False
    except deck.DeckError:
        refused = True
    log = (folder / "run.log").read_text()
    for name, value in deck.figures(log).items():
        print(f"{name} = {value:g}")
    for line in log.splitlines():
        if line.startswith("sleep: ") and " at the DC point" not in line:
            print(line)
    found = deck.figures(log)
    caught = refused or found.get("vdda_offset_mv", 0) > 20 or found.get("data_errors", 0) > 0 \
        or found.get("rbl_lost", 0) > 0
    print("caught" if caught else "NOT caught: the bench passed the faulted tile")
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
