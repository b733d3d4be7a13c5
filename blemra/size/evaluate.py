import dataclasses
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blemra import mismatch, netlist, sizes, tech
from blemra.cells.cell11t import plan
from blemra.prim import tiler
from blemra import spice
from blemra.size.rows import BENCHES, ROOT

ROWS_PER_COLUMN = 8
PULLUP_FACTOR = 4  # the planted pull-up fault


@dataclasses.dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    process: str
    temp: float
    vdd: float
    seed: int | None = None

    @property
    def folder(self):
        name = f"{self.bench}_{self.corner}"
        return name if self.seed is None else f"{name}_sample_{self.seed}"


def area(widths):
    """The cell's pitch area in um2, as the generator would draw it."""
    layout = plan(widths)
    return round(layout.width * layout.height, 4)


def rbl_wire(widths):
    """RBL wire capacitance in farads: the per-um value of blemra/tech.py over the core's height, ring to ring, and
    the wire that colper and the joint to it add in the tile."""
    length = ROWS_PER_COLUMN * plan(widths).height + 2 * (tiler.RING_GAP + tiler.RING_WIDTH)
    return (tech.RBL_WIRE_AF_PER_UM * length + tech.RBL_PERIPHERY_AF) * 1e-18


def wired_cell(text, name="cell11t"):
    """The cell netlist with the read path's wiring of blemra/tech.py, for the sizing column."""
    lines, inside, done = [], False, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            lines += [f"Cw_{first}_{second} {first} {second} {value}a"
                      for (first, second), value in tech.CELL_WIRING_AF.items()]
            inside, done = False, True
        lines.append(line)
    if not done:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return "\n".join(lines) + "\n"


def shifted_cell(text, widths):
    """The cell netlist with M9 and M10 moved against the read by the yield target's distance in sigma."""
    coefficient = mismatch.threshold_coefficients()["nmos"]
    sigmas = mismatch.sigmas_for(mismatch.cell_failure_target())
    return mismatch.shift_read(text, mismatch.read_shifts(widths, sizes.LENGTH_UM, coefficient, sigmas))


def jobs(rows, corners, study_corners):
    """Every run a trial needs: each row's bench at its corners within the study's, once per supply and sample."""
    planned = {}
    for row in rows:
        for corner in row_corners(row, study_corners):
            entry = corners[corner]
            vdd = row.vdd if row.vdd is not None else entry["vdd"]
            seeds = range(1, row.samples + 1) if row.samples else [None]
            for seed in seeds:
                job = Job(row.bench, corner, entry["process"], entry["temp"], vdd, seed)
                clash = [other for other in planned if other.folder == job.folder and other != job]
                if clash:
                    raise ValueError(f"{job.bench} runs at {corner} at {clash[0].vdd} V and at {vdd} V")
                planned[job] = None
    return list(planned)


def row_corners(row, study_corners):
    return [corner for corner in study_corners if row.corners is None or corner in row.corners]


def short_q_to_n(text):
    """The cell netlist with N joined to Q, as the planted layout fault does."""
    body = []
    inside = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt cell11t"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("X"):
            line = re.sub(r"(?<=\s)N(?=\s)", "Q", line)
        body.append(line)
    return "\n".join(body) + "\n"


def run_all(job_list, cells, folder, workers, params, variants=None):
    """Run the jobs nproc at a time, each in its own folder; a failed run leaves its figures missing.

    variants names another cells file for a bench.
    """
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    def one(job):
        deck, post = BENCHES[job.bench]
        try:
            netlist_file = (variants or {}).get(job.bench, cells)
            return job, spice.simulate(ROOT / deck, netlist_file, folder / job.folder, job.process, job.temp, job.vdd,
                                       job.seed, params.get(job.bench), post), None
        except spice.RunError as error:
            return job, {}, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, job_list))


def evaluate(widths, rows, corners, study_corners, folder, workers):
    """Simulate one set of widths and judge every row: figures, mismatch statistics, errors and row results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    text = netlist.render("cell11t", {"length_um": 0.13, "width_um": widths})
    cells.write_text(text)
    wire = {"rbl_wire": f"{rbl_wire(widths):.4e}"}
    params = {"column": wire, "column_hs": wire}
    planned = jobs(rows, corners, study_corners)
    variants = {}
    benches = {job.bench for job in planned}
    if benches & {"column", "column_hs"}:
        variants["column"] = folder / "cells_wired.spice"
        variants["column"].write_text(wired_cell(text))
    if "column_hs" in benches:
        variants["column_hs"] = folder / "cells_shifted.spice"
        variants["column_hs"].write_text(shifted_cell(wired_cell(text), widths))
    results = run_all(planned, cells, folder / "runs", workers, params, variants)

    figures, samples, errors = {}, {}, []
    for job, found, error in results:
        if error:
            errors.append(f"{job.folder}: {error}")
        named = {f"{job.bench}.{name}": value for name, value in found.items()}
        if job.seed is None:
            figures.setdefault(job.corner, {}).update(named)
        else:
            for name, value in named.items():
                samples.setdefault(job.corner, {}).setdefault(name, []).append(value)

    judged, mismatch = {}, {}
    for row in rows:
        values, missing = {}, []
        for corner in row_corners(row, study_corners):
            if row.samples:
                drawn = samples.get(corner, {}).get(row.figure, [])
                if len(drawn) < row.samples:
                    missing.append(f"{corner} ({len(drawn)} of {row.samples} samples)")
                    continue
                values[corner] = row.statistic_of(drawn)
                mismatch.setdefault(corner, {})[row.figure] = {
                    "samples": len(drawn), "statistic": row.statistic, "value": round(values[corner], 4)}
            elif row.figure in figures.get(corner, {}):
                values[corner] = figures[corner][row.figure]
            else:
                missing.append(corner)
        judged[row.name] = judge(row, values, missing)
    return {"figures": figures, "mismatch": mismatch, "errors": errors, "rows": judged, "runs": len(planned)}


def judge(row, values, missing):
    """A row's worst figure, its corner and its violation of the guarded bound; a missing figure violates."""
    if not values and not missing:
        return {"figure": row.figure, "judged": False}
    result = {"figure": row.figure, "judged": True, "guarded": round(row.guarded(), 6)}
    if values:
        worst = row.worst(values.values())
        result["worst"] = worst
        result["corner"] = next(corner for corner, value in values.items() if value == worst)
    if missing:
        result["missing"] = missing
        result["violation"] = row.violation(None)
    else:
        result["violation"] = row.violation(result["worst"])
    return result


def faults(widths, study_corners, corners, folder, workers):
    """The figures of the two planted faults on these widths: the Q-to-N short and the wider pull-up pair."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plain = netlist.render("cell11t", {"length_um": 0.13, "width_um": widths})
    shorted = folder / "q_short_n.spice"
    shorted.write_text(short_q_to_n(plain))
    wide = dict(widths, M1_M3=round(PULLUP_FACTOR * widths["M1_M3"], 3))
    pullup = folder / "pullup_wide.spice"
    pullup.write_text(netlist.render("cell11t", {"length_um": 0.13, "width_um": wide}))

    report = {}
    for name, cells, bench in (("q_short_n", shorted, "snm"), ("pullup_wide", pullup, "write")):
        planned = [Job(bench, corner, corners[corner]["process"], corners[corner]["temp"], corners[corner]["vdd"])
                   for corner in study_corners]
        results = run_all(planned, cells, folder / name, workers, {})
        report[name] = {
            "figures": {job.corner: {f"{bench}.{key}": value for key, value in found.items()}
                        for job, found, _ in results},
            "errors": [f"{job.folder}: {error}" for job, _, error in results if error],
        }
    report["pullup_wide"]["M1_M3"] = wide["M1_M3"]
    return report
