import dataclasses
import fcntl
import json
import shutil
import sys
import warnings
from pathlib import Path

import optuna
from optuna.trial import TrialState

from blemra import mismatch, sizes, tech
from blemra.size import evaluate as evaluation
from blemra.size import rows as specification
from blemra import spice
from blemra.size.rows import ROOT

CELL = "cell11t"
STEPS = (15, 200)  # each width in 10 nm steps over the sizing range
STARTUP_TRIALS = 10
SEED_STRIDE = 100003

# The study's first two trials: the hand-set first sizes, and the read path that the architecture's probe found
# at 767 ps to 100 mV of RBL swing at ss_m40 (M10 0.5, M9 0.8 and M11 0.3 um).
FIRST_SIZES = {"M1_M3": 0.15, "M2_M4": 0.40, "M5_M6": 0.30, "M7": 0.15, "M10": 0.15, "M8": 0.30, "M9": 0.50, "M11": 0.50}
STARTS = (FIRST_SIZES, dict(FIRST_SIZES, M10=0.50, M9=0.80, M11=0.30))


class SizeError(Exception):
    pass


@dataclasses.dataclass
class Settings:
    processes: list
    temps: list
    trials: int
    seed: int
    out: Path
    jobs: int
    command: str
    folder: Path = ROOT / "build" / "size"

    @property
    def corners(self):
        return [corner_name(process, temp) for process in self.processes for temp in self.temps]

    @property
    def name(self):
        temps = ".".join(temp_name(temp) for temp in self.temps)
        return f"{CELL}_{'.'.join(self.processes)}_{temps}_seed{self.seed}"


def temp_name(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def corner_name(process, temp):
    return f"{process}_{temp_name(temp)}"


def widths_of(params):
    return {name: round(params[name] * sizes.GRID_UM, 3) for name in sizes.WIDTHS[CELL]}


def params_of(widths):
    return {name: round(widths[name] / sizes.GRID_UM) for name in sizes.WIDTHS[CELL]}


def sampler_for(seed, done):
    """The sampler of the trial after `done` complete ones.

    A fresh sampler seeded from the study's seed and that count makes a resumed study ask exactly what an
    uninterrupted one would have asked, because the TPE state is rebuilt from the complete trials alone.
    """
    tpe = optuna.samplers.TPESampler(seed=(seed * SEED_STRIDE + done) % 2**32, n_startup_trials=STARTUP_TRIALS,
                                     multivariate=True, constant_liar=False)
    if done < len(STARTS):
        return optuna.samplers.PartialFixedSampler(params_of(STARTS[done]), tpe)
    return tpe


def open_study(settings):
    """The study in build/size, with trials that a killed run left RUNNING marked FAIL."""
    settings.folder.mkdir(parents=True, exist_ok=True)
    url = f"sqlite:///{settings.folder / settings.name}.db"
    study = optuna.create_study(study_name=settings.name, storage=url, direction="minimize", load_if_exists=True,
                                sampler=sampler_for(settings.seed, 0))
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        study.tell(trial.number, state=TrialState.FAIL)
    return study


def terms(rows):
    """What a trial was judged on: every row's bound and corners, the column's RBL load and the yield target."""
    return {
        "rows": [[row.name, row.figure, row.guarded(), list(row.corners or [])] for row in rows],
        "rbl_wire": [tech.RBL_WIRE_AF_PER_UM, tech.RBL_PERIPHERY_AF],
        "cell_wiring": [[*pair, value] for pair, value in tech.CELL_WIRING_AF.items()],
        "yield": [mismatch.TILE_YIELD, mismatch.CELLS_PER_TILE],
    }


def check_terms(study, rows, folder):
    """A stored study judged on other terms can't be resumed, because its trials would mix two specifications."""
    wanted = json.loads(json.dumps(terms(rows)))
    stored = study.user_attrs.get("terms")
    if stored is None and not study.get_trials(deepcopy=False):
        study.set_user_attr("terms", wanted)
    elif stored != wanted:
        path = folder / f"{study.study_name}.db"
        raise SizeError(f"the study {study.study_name} was run with other rows, wiring or yield target; "
                        f"remove {path} to start it again")


def complete(study):
    return study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))


def feasible(trial):
    return all(value <= 0 for value in trial.user_attrs["constraints"])


def best_of(trials):
    """The feasible trial of least area; of equal areas, the earliest."""
    candidates = [(trial.value, index, trial) for index, trial in enumerate(trials) if feasible(trial)]
    return min(candidates, key=lambda item: item[:2]) if candidates else None


def nearest_miss(trials):
    """The trial whose rows miss by the least in sum, for the message when none meets every row."""
    return min(trials, key=lambda trial: sum(max(value, 0) for value in trial.user_attrs["constraints"]))


def run(settings, evaluate, faults, rows, left_out, progress=sys.stderr):
    """Run the study to settings.trials complete trials and write the sizes file of the best feasible one.

    evaluate(widths, folder) and faults(widths, folder) simulate one set of widths.
    """
    settings.folder.mkdir(parents=True, exist_ok=True)
    with open(settings.folder / f"{settings.name}.lock", "w") as lock:
        # a second run of the same study would mark the first one's live trial FAIL and wipe its run folders
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SizeError(f"another blemra size is running the study {settings.name}") from None
        return locked_run(settings, evaluate, faults, rows, left_out, progress)


def locked_run(settings, evaluate, faults, rows, left_out, progress):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    study = open_study(settings)
    check_terms(study, rows, settings.folder)
    runs = settings.folder / settings.name

    while len(complete(study)) < settings.trials:
        done = complete(study)
        study.sampler = sampler_for(settings.seed, len(done))
        trial = study.ask()
        params = {name: trial.suggest_int(name, *STEPS) for name in sizes.WIDTHS[CELL]}
        widths = widths_of(params)

        earlier = next((old for old in done if old.params == params), None)
        if earlier is not None:
            result = {key: earlier.user_attrs[key] for key in ("rows", "figures", "mismatch", "errors")}
            result["runs"] = 0
        else:
            result = evaluate(widths, runs / "trial")
        trial.set_user_attr("runs", result.get("runs", 0))
        violations = [result["rows"][row.name].get("violation", 0.0) for row in rows]
        trial.set_user_attr("widths", widths)
        for key in ("rows", "figures", "mismatch", "errors"):
            trial.set_user_attr(key, result[key])
        trial.set_user_attr("constraints", violations)
        for each, value in zip(rows, violations):
            trial.set_constraint(each.name, value)
        area = evaluation.area(widths)
        study.tell(trial, area)

        finished = complete(study)
        best = best_of(finished[:settings.trials])
        state = "meets every row" if all(value <= 0 for value in violations) else "misses " + ", ".join(
            row.name for row, value in zip(rows, violations) if value > 0)
        shown = f"{best[0]:.3f} um2" if best else "none yet"
        print(f"trial {len(finished)} of {settings.trials}: {area:.3f} um2, {state}; best feasible {shown}",
              file=progress, flush=True)

    trials = complete(study)[:settings.trials]
    best = best_of(trials)
    if best is None:
        near = nearest_miss(trials)
        missed = [name for name, row in near.user_attrs["rows"].items() if row.get("violation", 0) > 0]
        raise SizeError(f"no trial of {len(trials)} meets every row with the guard band; the nearest "
                        f"({json.dumps(near.user_attrs['widths'])}) misses {', '.join(missed)}")
    area, index, trial = best
    report = faults(trial.user_attrs["widths"], runs / "faults")
    write(settings, trial, index, trials, report, rows, left_out)
    simulated = sum(each.user_attrs.get("runs", 0) for each in trials)
    print(f"{len(trials)} complete trials with {simulated} ngspice runs, and "
          f"{sum(len(entry['figures']) for entry in report.values())} for the faults", file=progress, flush=True)
    shutil.rmtree(runs, ignore_errors=True)
    return settings.out


def write(settings, trial, index, trials, report, rows, left_out):
    data = {
        "cell": CELL,
        "origin": "generated by blemra size; do not edit",
        "command": settings.command,
        "length_um": sizes.LENGTH_UM,
        "width_um": trial.user_attrs["widths"],
        "area_um2": trial.value,
        "study": {
            "name": settings.name,
            "complete_trials": len(trials),
            "feasible_trials": sum(1 for each in trials if feasible(each)),
            "winning_trial": index + 1,
            "guard_band": specification.GUARD_BAND,
        },
        "rows": trial.user_attrs["rows"],
        "left_out": left_out,
        "figures": trial.user_attrs["figures"],
        "mismatch": trial.user_attrs["mismatch"],
        "faults": fault_summary(report, rows),
    }
    sizes.check(data, CELL, "the study's result")
    out = Path(settings.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    partial.replace(out)


def fault_summary(report, rows):
    """Each fault's figures with, for every row it must fail, the worst figure and whether the row fails."""
    caught_by = {"q_short_n": ("read_snm", "read_snm_ratio"), "pullup_wide": ("write_margin",)}
    by_name = {row.name: row for row in rows}
    summary = {}
    for fault, names in caught_by.items():
        entry = dict(report[fault])
        verdicts = {}
        for name in names:
            row = by_name[name]
            values = {corner: figures[row.figure] for corner, figures in entry["figures"].items()
                      if row.figure in figures}
            if not values or entry["errors"]:
                verdicts[name] = {"fails_row": None, "missing": True}
                continue
            worst = row.worst(values.values())
            corner = next(corner for corner, value in values.items() if value == worst)
            verdicts[name] = {"worst": worst, "corner": corner, "fails_row": row.violation(worst, band=0) > 0}
        entry["rows"] = verdicts
        summary[fault] = entry
    return summary


def evaluate_with(settings, rows, corners):
    def evaluate(widths, folder):
        return evaluation.evaluate(widths, rows, corners, settings.corners, folder, settings.jobs)
    return evaluate


def faults_with(settings, corners):
    def faults(widths, folder):
        return evaluation.faults(widths, settings.corners, corners, folder, settings.jobs)
    return faults


def main(settings):
    """Check the inputs, then run the study on ngspice; every refusal is a SizeError before anything runs."""
    try:
        rows, left_out, corners = specification.load()
    except specification.RowError as error:
        raise SizeError(str(error)) from None
    unknown = [corner for corner in settings.corners if corner not in corners]
    if unknown:
        raise SizeError(f"no corner {', '.join(unknown)} in {specification.LIMITS.relative_to(ROOT)}; "
                        f"the corners are {', '.join(corners)}")
    for bench in sorted({row.bench for row in rows}):
        for path in filter(None, specification.BENCHES[bench]):
            if not (ROOT / path).is_file():
                raise SizeError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise SizeError("ngspice is not on PATH")
    try:
        spice.kit_models()
    except spice.RunError as error:
        raise SizeError(str(error)) from None
    return run(settings, evaluate_with(settings, rows, corners), faults_with(settings, corners), rows, left_out)
