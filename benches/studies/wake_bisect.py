#!/usr/bin/env python3
"""make wake: the wake bench's bisection at every corner, written into doc/arr8x8.md."""
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from blemra import spice  # noqa: E402

CONFIG = "signoff/sram11t.toml"
LIMITS = ROOT / "signoff" / "sram11t.limits.toml"
DOC = ROOT / "doc" / "arr8x8.md"
BEGIN = "<!-- wake table: typed out by make wake (benches/studies/wake_bisect.py) -->"
END = "<!-- end of wake table -->"
FIGURES = ("wake_start_ns", "first_read_ns", "entry_ns", "vdda_up_ns", "dout_dc_ns", "dout_history_ns")


class BisectError(Exception):
    pass


def corners(path=LIMITS):
    names = [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]
    if not names:
        raise BisectError(f"{path} names no corner")
    return names


def run(corner, out):
    """One corner's bisection through signoff sim; its deck's and post script's figures."""
    folder = out / corner
    done = subprocess.run(["signoff", "sim", CONFIG, "wake", "--corner", corner, "--at", "bisect=1", "-j", "1",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    runs = list((folder / "spec" / "wake").glob(f"{corner}_bisect_1*"))
    if len(runs) != 1:
        raise BisectError(f"{corner}: signoff sim left {len(runs)} run folders:\n{done.stdout}{done.stderr}")
    found = {}
    for log in ("run.log", "post.log"):
        path = runs[0] / log
        if not path.is_file():
            raise BisectError(f"{corner}: {path} is missing:\n{done.stdout}{done.stderr}")
        found.update(spice.figures(path.read_text(), path))
    missing = [name for name in ("wake_errors", *FIGURES[:3]) if name not in found]
    if missing:
        raise BisectError(f"{corner}: {', '.join(missing)} not printed; see {runs[0]}")
    if found["wake_errors"]:
        raise BisectError(f"{corner}: {found['wake_errors']:g} bits wrong at the start the bisection found")
    return found


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode != 0:
        raise BisectError("git rev-parse failed")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def table(results, made):
    lines = [BEGIN, "",
             "| corner | earliest first precharge (ns) | first_read_ns | entry_ns | VDDA within 20 mV of VDD (ns) "
             "| RWL to DOUT, DC point (ns) | RWL to DOUT, history (ns) |",
             "|---|---|---|---|---|---|---|"]
    for corner, found in results.items():
        cells = [f"{found[name]:.2f}" if name in found else "" for name in FIGURES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", made, "", END]
    return "\n".join(lines)


def write(text, doc=DOC):
    content = doc.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise BisectError(f"{doc} must hold the lines '{BEGIN}' and '{END}' once each")
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    doc.write_text(pattern.sub(lambda _: text, content))


def main():
    parser = argparse.ArgumentParser(description="bisect the wake bench's first read to 0.1 ns at every corner")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "wake"))
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        names = corners()
        made = revision()
        clock = datetime.datetime.now(datetime.timezone.utc)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {name: pool.submit(run, name, out) for name in names}
        results, failed = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BisectError as error:
                failed.append(str(error))
        if failed:
            raise BisectError("\n".join(failed))
        seconds = (datetime.datetime.now(datetime.timezone.utc) - clock).total_seconds()
        text = table(results, f"Made by `make wake` on {made}, {clock:%Y-%m-%d}, {len(names)} corners in "
                              f"{seconds / 60:.0f} min with {arguments.jobs} runs at a time.")
        write(text)
    except BisectError as error:
        print(f"wake_bisect: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
