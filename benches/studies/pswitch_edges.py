#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blemra import spice  # noqa: E402

DECK = ROOT / "benches" / "studies" / "pswitch_edges.sp"
NETLISTS = {"extracted": ROOT / "build" / "extracted" / "pswitch.spice",
            "schematic": ROOT / "build" / "spice" / "pswitch.spice"}
CORNERS = (("tt", 27), ("ss", -40), ("ff", 125))
FIGURES = ("gh_entry_ps", "gr_entry_ps", "entry_gap_ps", "gr_exit_ps", "gh_exit_ps", "exit_gap_ps",
           "vdda_11ns_mv", "vdda_24ns_mv")


def main():
    parser = argparse.ArgumentParser(description="Run the pswitch edge study on both netlists at three corners.")
    parser.add_argument("--out", default="/tmp/blemra-studies/pswitch_edges", help="run folders")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    missing = [str(path) for path in NETLISTS.values() if not path.is_file()]
    if missing:
        raise SystemExit(f"error: {', '.join(missing)} missing; run make layouts and "
                         "signoff extract signoff/sram11t.toml pswitch first")

    runs = [(netlist, process, temp) for netlist in NETLISTS for process, temp in CORNERS]

    def run(item):
        netlist, process, temp = item
        folder = Path(arguments.out) / f"{netlist}_{process}_{temp}"
        return item, spice.simulate(DECK, NETLISTS[netlist], folder, process, temp, 1.2)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, runs))
    print("| netlist | corner | " + " | ".join(FIGURES) + " |")
    print("|---|---|" + "---|" * len(FIGURES))
    for (netlist, process, temp), found in results:
        corner = f"{process}_{'m40' if temp < 0 else temp}"
        print(f"| {netlist} | {corner} | " + " | ".join(f"{found[name]:.1f}" for name in FIGURES) + " |")


if __name__ == "__main__":
    main()
