#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import deck  # noqa: E402

BENCH = ROOT / "benches" / "sleep.sp"
CONFIG = ROOT / "signoff" / "sram11t.toml"
BEFORE = ".option itl1=5000"  # the bench's convergence line at 763d211
OPTION = re.compile(r"(?m)^\.option itl1=.*$")
CORNERS = ("tt_27", "ss_m40", "ff_125")
FIGURES = ("vdda_mv", "vdda_offset_mv", "sleep_current_na", "vdd_sleep_na", "vret_sleep_na", "data_errors",
           "rbl_lost")
COUNTS = {"data_errors", "rbl_lost"}
LIMIT_PCT = 1.0
ITERATIONS = re.compile(r"^Total iterations = (\d+)", re.M)


class StudyError(Exception):
    pass


# DECKS

def forms(text):
    """The bench before and after its convergence change, both counting Newton iterations after the operating point."""
    found = OPTION.findall(text)
    if len(found) != 1:
        raise StudyError(f"{BENCH}: expected one '.option itl1=' line, found {len(found)}")
    if found[0] == BEFORE:
        raise StudyError(f"{BENCH}: the bench still holds the old line '{BEFORE}'")
    if text.count("\nop\n") != 1:
        raise StudyError(f"{BENCH}: expected one 'op' line")
    counted = deck.flat_nodes(text).replace("\nop\n", "\nop\nrusage totiter\n")
    return {"before": OPTION.sub(BEFORE, counted), "after": counted}


def patches(config=CONFIG):
    """Each planted fault patch whose entry must fail a row on the sleep bench, once."""
    data = tomllib.loads(Path(config).read_text())
    rows = {row["name"] for row in data.get("spec", []) if row["figure"].startswith("sleep.")}
    found = []
    for fault in data.get("fault", []):
        kind, _, row = fault.get("fails", "").partition(":")
        if kind == "spec" and row in rows and fault.get("patch") and fault["patch"] not in found:
            found.append(fault["patch"])
    return found


# COMPARISON

def difference_pct(before, after):
    if before == after:
        return 0.0
    if before == 0:
        return float("inf")
    return 100.0 * (after - before) / abs(before)


def misses(before, after):
    """Every figure that the two forms do not agree on: counts exactly, the rest within LIMIT_PCT."""
    found = []
    for name in FIGURES:
        if name not in before or name not in after:
            found.append(f"{name} missing")
        elif name in COUNTS:
            if before[name] != after[name]:
                found.append(f"{name} {before[name]:g} against {after[name]:g}")
        elif abs(difference_pct(before[name], after[name])) > LIMIT_PCT:
            found.append(f"{name} {before[name]:g} against {after[name]:g} "
                         f"({difference_pct(before[name], after[name]):+.3f} %)")
    return found


# NETLISTS

def extract(project, log):
    """Build the layouts in a project folder and extract arr8x8 as signoff simulates it."""
    output = []
    for command in (["make", "layouts"], ["signoff", "extract", "signoff/sram11t.toml", "arr8x8"]):
        done = subprocess.run(command, cwd=project, capture_output=True, text=True)
        output.append(done.stdout + done.stderr)
        log.write_text("".join(output))
        if done.returncode != 0:
            raise StudyError(f"{' '.join(command)} failed in {project}; see {log}")
    netlist = Path(project, "build", "extracted", "arr8x8.spice")
    if not netlist.is_file():
        raise StudyError(f"signoff extract wrote no {netlist}")
    return netlist


def faulted_copy(patch, out):
    """A copy of the project's files with the patch applied, built and extracted."""
    project = out / Path(patch).stem / "project"
    if project.exists():
        shutil.rmtree(project)
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.split("\n")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = project / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=project, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return extract(project, project.parent / "build.log")


# RUNS

def run(text, netlist, folder, corner):
    process, temperature = corner.split("_")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "sleep.sp"
    bench.write_text(text)
    clock = time.time()
    try:
        figures = deck.run(bench, netlist, folder / "run", process, int(temperature.replace("m", "-")))
    except deck.DeckError as error:
        raise StudyError(str(error)) from None
    log = (folder / "run" / "run.log").read_text()
    iterations = ITERATIONS.search(log)
    if not iterations:
        raise StudyError(f"{folder / 'run' / 'run.log'} holds no iteration count")
    figures["iterations"] = int(iterations[1])
    figures["seconds"] = round(time.time() - clock, 1)
    return figures


def table(results):
    """The Markdown table of both forms; a figure that a run did not print stands as 'missing'."""
    lines = ["| netlist | corner | figure | before | after | difference (%) |", "|---|---|---|---|---|---|"]
    for (netlist, corner), pair in results.items():
        for name in (*FIGURES, "iterations", "seconds"):
            before, after = pair["before"].get(name), pair["after"].get(name)
            change = "" if name in ("iterations", "seconds") or before is None or after is None \
                else f"{difference_pct(before, after):+.3f}"
            shown = ["missing" if value is None else f"{value:g}" for value in (before, after)]
            lines.append(f"| {netlist} | {corner} | {name} | {shown[0]} | {shown[1]} | {change} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the sleep bench before and after its convergence change, on the "
                                                 "extracted tile, clean and under each fault that targets it")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="/tmp/blemra-studies/sleep_convergence")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    if out.is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    out.mkdir(parents=True, exist_ok=True)
    try:
        texts = forms(BENCH.read_text())
        netlists = {"clean": extract(ROOT, out / "clean.log")}
        for patch in patches():
            netlists[Path(patch).stem] = faulted_copy(patch, out)
    except StudyError as error:
        sys.exit(f"error: {error}")

    jobs = [(name, corner, form) for name in netlists for corner in arguments.corners.split(",")
            for form in ("before", "after")]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {job: pool.submit(run, texts[job[2]], netlists[job[0]], out / job[0] / job[1] / job[2], job[1])
                   for job in jobs}
    results = {}
    failed = []
    for (name, corner, form), future in futures.items():
        try:
            results.setdefault((name, corner), {})[form] = future.result()
        except StudyError as error:
            failed.append(f"{name} {corner} {form}: {error}")
    if failed:
        print("\n".join(f"error: {line}" for line in failed))
        return 1
    print(table(results))
    found = [f"{name} {corner}: {miss}" for (name, corner), pair in results.items()
             for miss in misses(pair["before"], pair["after"])]
    print("\n".join(found) if found else f"every figure agrees within {LIMIT_PCT:g} %, counts exactly")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
