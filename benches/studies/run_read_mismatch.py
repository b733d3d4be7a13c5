#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "studies" / "read_column_mismatch.sp"
NETLIST = ROOT / "build" / "spice" / "cell11t.spice"
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
PULSES_NS = (1, 2, 5, 10, 20)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def corner_parts(corner):
    process, temperature = corner.split("_")
    return process, temperature.replace("m", "-")


def deck_text(corner, seed):
    process, temperature = corner_parts(corner)
    library = f"mos_{process}" if seed is None else f"mos_{process}_mismatch"
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".lib cornerMOSlv.lib"):
            line = f".lib cornerMOSlv.lib {library}"
        elif line.startswith(".temp"):
            line = f".temp {temperature}"
        elif line.startswith(".option seed"):
            line = f".option seed={seed or 1}"
        elif line.startswith(".include") and "cell11t.spice" in line:
            line = f".include {NETLIST}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_one(folder, corner, seed):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text(corner, seed))

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    figures = {"corner": corner, "seed": "nominal" if seed is None else seed}
    with open(folder / "run.log", "w") as log:
        try:
            subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=environment, timeout=600)
        except subprocess.TimeoutExpired:
            return figures

    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def main():
    parser = argparse.ArgumentParser(description="read 0 after a rewrite on an 8-row column, kit mismatch")
    parser.add_argument("--corners", nargs="+", default=["ss_m40", "sf_m40"])
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", default="/tmp/blemra-studies/read_mismatch")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    if out.resolve().is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing; write it with blemra.netlist first")

    jobs = []
    for corner in arguments.corners:
        jobs.append((out / corner / "nominal", corner, None))
        for seed in range(arguments.first_seed, arguments.first_seed + arguments.samples):
            jobs.append((out / corner / f"seed{seed}", corner, seed))
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, os.cpu_count())) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    broken = [row for row in results if row.get("done") != 1]
    columns = ["corner", "seed", "t_rbl100_ps", "t_dout_ps", "rbl_at_sense_mv", "rbl_min_mv",
               "dout_read1_min_mv", "g9_before_read_mv", "cell_at_1v1_na", "keeper_at_1v1_na",
               "cell_at_end_na", "keeper_at_end_na", "m7_delvto_mv", "m8_delvto_mv", "m9_delvto_mv",
               "m10_delvto_mv", "m11_delvto_mv", "keeper_delvto_mv", "sense_n_delvto_mv"]
    with open(out / "samples.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(results)

    for corner in arguments.corners:
        nominal = next(row for row in results if row["corner"] == corner and row["seed"] == "nominal")
        samples = [row for row in results if row["corner"] == corner and row["seed"] != "nominal"
                   and row.get("done") == 1]
        times = [row["t_dout_ps"] for row in samples if "t_dout_ps" in row]
        unsensed = [row for row in samples if "t_dout_ps" not in row]
        read1_wrong = [row for row in samples if row.get("dout_read1_min_mv", 0) < 600]

        print(f"{corner}_nominal_t_rbl100_ps = {nominal.get('t_rbl100_ps', 'missing')}")
        print(f"{corner}_nominal_t_dout_ps = {nominal.get('t_dout_ps', 'missing')}")
        print(f"{corner}_nominal_rbl_at_sense_mv = {nominal.get('rbl_at_sense_mv', 'missing')}")
        print(f"{corner}_nominal_cell_at_1v1_na = {nominal.get('cell_at_1v1_na', 'missing')}")
        print(f"{corner}_nominal_keeper_at_1v1_na = {nominal.get('keeper_at_1v1_na', 'missing')}")
        print(f"{corner}_samples = {len(samples)}")
        print(f"{corner}_unsensed_in_20ns = {len(unsensed)}")
        print(f"{corner}_read1_wrong = {len(read1_wrong)}")
        for pulse in PULSES_NS:
            late = sum(1 for row in samples if row.get("t_dout_ps", float("inf")) > pulse * 1000)
            print(f"{corner}_wrong_at_rwl_{pulse}ns = {late}")
        shifts = [row["m9_delvto_mv"] + row["m10_delvto_mv"] for row in samples]
        if len(shifts) > 1:
            print(f"{corner}_m9_m10_shift_sigma_mv = {statistics.stdev(shifts):.1f}")
        if len(times) > 1:
            print(f"{corner}_t_dout_median_ps = {statistics.median(times):.0f}")
            print(f"{corner}_t_dout_max_ps = {max(times):.0f}")
        for row in unsensed:
            path_shift = row.get("m9_delvto_mv", 0) + row.get("m10_delvto_mv", 0)
            print(f"{corner}_unsensed_seed{row['seed']}_rbl_min_mv = {row.get('rbl_min_mv')}"
                  f"  (M9 + M10 shift {path_shift:.1f} mV,"
                  f" cell {row.get('cell_at_end_na', 0):.0f} nA against keeper {row.get('keeper_at_end_na', 0):.0f} nA)")

    if broken:
        for row in broken:
            print(f"simulation failed: {row['corner']} seed {row['seed']}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
