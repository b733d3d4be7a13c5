#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))
import deck  # noqa: E402

BENCH = ROOT / "benches" / "leak.sp"
POST = "benches/leak_post.py"
NETLIST = ROOT / "build" / "spice" / "cell11t.spice"
SUPPLY = 0.6  # V, the leakage row's vdd
FINE_TRAN = "tran 0.1n 50.5u 49.9u 0.1n"
LIMIT_PCT = 2.0
SMALLEST_CURRENT = 1e-15  # A, source currents under this are gmin-level and left out of the comparison
CASES = [f"{state}_{polarity}" for state in ("q0", "q1", "read0") for polarity in ("bl_high", "blb_high")]
FIGURES = ([f"leak_{case}_na" for case in CASES]
           + ["leak_q0_na", "leak_q1_na", "leak_read0_na", "hold_leak_na",
              "leak_read0_q_mv", "leak_read0_g9_mv", "leak_read0_n_mv"])


def fine_deck(text):
    """The bench as it ran before the step was relaxed: 0.1 ns maximum step and no breakpoint source."""
    kept = []
    in_ticks = False
    ticks = trans = 0
    for line in text.splitlines():
        if line.startswith("Vticks "):
            in_ticks = True
            ticks += 1
            continue
        if in_ticks and line.startswith("+"):
            continue
        in_ticks = False
        if line.startswith("tran "):
            line = FINE_TRAN
            trans += 1
        kept.append(line)
    if ticks != 1 or trans != 1:
        raise SystemExit(f"{BENCH}: expected one Vticks source and one tran line, found {ticks} and {trans}")
    return "\n".join(kept) + "\n"


def corner_parts(corner):
    process, temperature = corner.split("_")
    return process, int(temperature.replace("m", "-"))


def read_currents(path):
    lines = path.read_text().split("\n")
    sources = lines[0].split()[1:]
    currents = {}
    for line in lines[1:]:
        if line.strip():
            case, *values = line.split()
            currents.update({(case, source): float(value) for source, value in zip(sources, values)})
    return currents


def run_one(job):
    version, corner, text, folder = job
    process, temperature = corner_parts(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leak.sp").write_text(text)

    # One run per worker at a time, so the children's usage is this ngspice alone
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    figures = deck.run(folder / "leak.sp", NETLIST, folder, corner=process, temp=temperature, vdd=SUPPLY)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    log = (folder / "run.log").read_text()
    problems = [line for line in log.splitlines() if "error" in line.lower() or "failed" in line.lower()]
    if problems:
        raise SystemExit(f"{folder}: {problems[0]}")
    result, post = deck.post(POST, folder, vdd=SUPPLY)
    if result.returncode != 0:
        raise SystemExit(f"{folder}: {result.stderr.strip()}")
    return version, corner, dict(figures={**figures, **post}, currents=read_currents(folder / "leak_currents.txt"),
                                 cpu=cpu, wall=wall)


def difference_pct(fine, relaxed):
    return (relaxed - fine) / abs(fine) * 100


def report(corner, fine, relaxed):
    """A table of one corner's figures, and the figures that differ by more than the limit."""
    print(f"\n{corner}, vdd = {SUPPLY} V\n")
    print("| figure | 0.1 ns step | relaxed step | difference (%) |")
    print("|---|---|---|---|")
    misses = []
    for name in FIGURES:
        change = difference_pct(fine["figures"][name], relaxed["figures"][name])
        print(f"| {name} | {fine['figures'][name]:g} | {relaxed['figures'][name]:g} | {change:+.3f} |")
        if abs(change) > LIMIT_PCT:
            misses.append(f"{corner} {name}: {change:+.3f} %")

    # Every source current of the currents file, above the gmin level
    before, after = fine["currents"], relaxed["currents"]
    pairs = [key for key in before if abs(before[key]) >= SMALLEST_CURRENT]
    worst = max(pairs, key=lambda key: abs(difference_pct(before[key], after[key])))
    change = difference_pct(before[worst], after[worst])
    print(f"| largest source current difference ({worst[0]}, {worst[1]}) | {before[worst]:g} A "
          f"| {after[worst]:g} A | {change:+.3f} |")
    if abs(change) > LIMIT_PCT:
        misses.append(f"{corner} {worst[0]} {worst[1]} current: {change:+.3f} %")
    print(f"| ngspice CPU time (s) | {fine['cpu']:.1f} | {relaxed['cpu']:.1f} | |")
    print(f"| wall time (s) | {fine['wall']:.1f} | {relaxed['wall']:.1f} | |")
    return misses


def main():
    parser = argparse.ArgumentParser(description="leak bench with its relaxed step against a 0.1 ns maximum step")
    parser.add_argument("--corners", nargs="+", default=["tt_27", "ff_125"])
    parser.add_argument("--scratch", default="/tmp/blemra-studies/leak_step")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()

    scratch = Path(arguments.scratch).resolve()
    if scratch == ROOT or ROOT in scratch.parents:
        raise SystemExit("run folders stay outside the repository")
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run make layouts first")

    relaxed_text = BENCH.read_text()
    versions = {"fine": fine_deck(relaxed_text), "relaxed": relaxed_text}
    jobs = [(version, corner, text, scratch / corner / version)
            for version, text in versions.items() for corner in arguments.corners]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = {(version, corner): result for version, corner, result in pool.map(run_one, jobs)}

    misses = []
    for corner in arguments.corners:
        misses += report(corner, results[("fine", corner)], results[("relaxed", corner)])
    print()
    for miss in misses:
        print(f"over {LIMIT_PCT} %: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
