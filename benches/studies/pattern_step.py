#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import deck  # noqa: E402

BENCH = ROOT / "benches" / "pattern.sp"
POST = "benches/pattern_post.py"
STEP = re.compile(r"(?m)^\.param max_step=(\S+)$")
FINE = "0.1n"
CORNERS = ("tt_27",)
COUNTS = ("bit_errors", "bits_checked", "reads")
FIGURES = ("vdda_droop_mv", "switch_overlap_ps", "vth_header_mv", "vth_retention_mv", "vdda_close_mv",
           "vret_entry_fc", "entry_ns", "retention_ns")
LIMIT_PCT = 2.0


class StudyError(Exception):
    pass


def forms(text):
    """The committed bench and its form with the 0.1 ns maximum step, both with flat node names."""
    found = STEP.findall(text)
    if len(found) != 1:
        raise StudyError(f"{BENCH}: expected one '.param max_step=' line, found {len(found)}")
    if found[0] == FINE:
        raise StudyError(f"{BENCH}: the bench already runs with the {FINE} step")
    flat = deck.flat_nodes(text)
    return {"relaxed": flat, "fine": STEP.sub(f".param max_step={FINE}", flat)}, found[0]


def difference_pct(fine, relaxed):
    if fine == relaxed:
        return 0.0
    if fine == 0:
        return float("inf")
    return 100.0 * (relaxed - fine) / abs(fine)


def misses(fine, relaxed):
    """Every figure that the two forms do not agree on: counts exactly, the rest within LIMIT_PCT."""
    found = []
    for name in COUNTS + FIGURES:
        if name not in fine or name not in relaxed:
            found.append(f"{name} missing")
        elif name in COUNTS:
            if fine[name] != relaxed[name]:
                found.append(f"{name} {fine[name]:g} against {relaxed[name]:g}")
        elif abs(difference_pct(fine[name], relaxed[name])) > LIMIT_PCT:
            found.append(f"{name} {fine[name]:g} against {relaxed[name]:g} "
                         f"({difference_pct(fine[name], relaxed[name]):+.3f} %)")
    return found


def extract(log):
    done = subprocess.run(["signoff", "extract", "signoff/sram11t.toml", "arr8x8"], cwd=ROOT, capture_output=True,
                          text=True)
    log.write_text(done.stdout + done.stderr)
    netlist = ROOT / "build" / "extracted" / "arr8x8.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise StudyError(f"signoff extract failed; see {log}")
    return netlist


def run(text, netlist, folder, corner):
    """One form at one corner: the post script's figures and the run's wall time."""
    process, temperature = corner.split("_")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "pattern.sp"
    bench.write_text(text)
    clock = time.time()
    try:
        deck.run(bench, netlist, folder / "run", process, int(temperature.replace("m", "-")))
    except deck.DeckError as error:
        raise StudyError(str(error)) from None
    wall = time.time() - clock
    result, figures = deck.post(POST, folder / "run")
    if result.returncode != 0:
        raise StudyError(f"{POST} failed in {folder / 'run'}: {result.stderr.strip()}")
    figures["wall_s"] = round(wall, 1)
    return figures


def table(results, relaxed_step):
    lines = [f"| corner | figure | {FINE} step | {relaxed_step} step | difference (%) |", "|---|---|---|---|---|"]
    for corner, pair in results.items():
        for name in COUNTS + FIGURES + ("wall_s",):
            fine, relaxed = pair["fine"].get(name), pair["relaxed"].get(name)
            change = "" if name == "wall_s" or fine is None or relaxed is None \
                else f"{difference_pct(fine, relaxed):+.3f}"
            shown = ["missing" if value is None else f"{value:g}" for value in (fine, relaxed)]
            lines.append(f"| {corner} | {name} | {shown[0]} | {shown[1]} | {change} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the pattern bench with its relaxed step and with the 0.1 ns step, "
                                                 "on the extracted tile")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="/tmp/blemra-studies/pattern_step")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    if out.is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    out.mkdir(parents=True, exist_ok=True)
    try:
        texts, relaxed_step = forms(BENCH.read_text())
        netlist = extract(out / "extract.log")
    except StudyError as error:
        sys.exit(f"error: {error}")

    jobs = [(corner, form) for corner in arguments.corners.split(",") for form in ("fine", "relaxed")]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {job: pool.submit(run, texts[job[1]], netlist, out / job[0] / job[1], job[0]) for job in jobs}
    results, failed = {}, []
    for (corner, form), future in futures.items():
        try:
            results.setdefault(corner, {})[form] = future.result()
        except StudyError as error:
            failed.append(f"{corner} {form}: {error}")
    if failed:
        print("\n".join(f"error: {line}" for line in failed))
        return 1
    print(table(results, relaxed_step))
    found = [f"{corner}: {miss}" for corner, pair in results.items() for miss in misses(pair["fine"], pair["relaxed"])]
    print("\n".join(found) if found else f"every figure agrees within {LIMIT_PCT:g} %, counts exactly")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
