#!/usr/bin/env python3
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import deck  # noqa: E402
from blemra import netlist, sizes  # noqa: E402
from blemra.size.study import FIRST_SIZES  # noqa: E402

DECK = ROOT / "benches" / "column.sp"
CORNERS = (("ss", -40), ("tt", 27), ("ff", 125))
WIDER = {"M10": 0.5, "M9": 0.8, "M11": 0.3}  # the architecture's 767 ps row
FIGURES = ("rbl_100mv_ps", "dout_ps", "dout_errors", "dout_errors_guard", "rbl_dip_mv")


def cells_files(out):
    first = {"cell": "cell11t", "length_um": 0.13, "width_um": dict(FIRST_SIZES)}
    wider = {"cell": "cell11t", "length_um": 0.13, "width_um": dict(FIRST_SIZES, **WIDER)}
    files = {}
    for name, data in (("first", first), ("wider", wider)):
        path = out / f"cell11t_{name}.spice"
        path.write_text(netlist.render("cell11t", sizes.check(data, "cell11t")))
        files[name] = path
    return files


def main():
    parser = argparse.ArgumentParser(description="the column deck at three corners on the first and a wider read port")
    parser.add_argument("--rbl-wire", default="6.2f")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="/tmp/blemra-studies/column")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    if out.is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(name, cells, process, temp) for name, cells in cells_files(out).items() for process, temp in CORNERS]

    def run(job):
        name, cells, process, temp = job
        folder = out / f"{name}_{process}_{temp}".replace("-", "m")
        return deck.run(DECK, cells, folder, corner=process, temp=temp, params={"rbl_wire": arguments.rbl_wire})

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    print("| sizes | corner | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 2) + "|")
    for (name, _, process, temp), figures in zip(jobs, results):
        corner = f"{process}_{temp}".replace("-", "m")
        print(f"| {name} | {corner} | " + " | ".join(f"{figures[key]:g}" if key in figures else "missing"
                                                    for key in FIGURES) + " |")


if __name__ == "__main__":
    main()
