#!/usr/bin/env python3
import argparse
import json
import resource
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blemra import mismatch, netlist, read_yield, sizes, spice  # noqa: E402
from blemra.size import evaluate  # noqa: E402

COLUMN = ROOT / "benches" / "column.sp"
SIZES = ROOT / "tests" / "cases" / "sizes_cell11t.json"
CORNERS = {"ss_m40": ("ss", -40), "sf_m40": ("sf", -40)}
VDD = 1.2
WINDOW_PS = 5000.0  # column.sp's read window
CELL_DEVICES = ("XM9", "XM10", "XM11", "XM7", "XM8")
PERIPHERY_DEVICES = ("Xkeeper", "Xsense_p", "Xsense_n", "Xprecharge", "Xout_p", "Xout_n")
MOST_CORES = 4
REFINE_STEP = 0.25  # sigma, for the sensitivities at the last passing point

# Only column A's tested cell and periphery are moved. Column B and the other rows keep the plain subcircuits.
TESTED = {
    "Xsel_a WL BL_A BLB_A RWL RBL_A VDDA VSS cell11t": "cell11t_tested",
    "Xperiphery_a RBL_A PRE_N DOUT_A VDD VSS column_periphery": "column_periphery_tested",
}


class Column:
    """The sizing column, its cells wired as blemra size wires them, with the tested cell and its periphery moved by
    gate offsets, one run per folder."""

    def __init__(self, widths, out):
        self.out = Path(out)
        self.cell = evaluate.wired_cell(netlist.render("cell11t", {"length_um": sizes.LENGTH_UM, "width_um": widths}))
        self.deck = COLUMN.read_text()
        for line, name in TESTED.items():
            if self.deck.count(line + "\n") != 1:
                raise read_yield.YieldError(f"{COLUMN} does not hold '{line}' exactly once")
            self.deck = self.deck.replace(line + "\n", f"{line.rsplit(' ', 1)[0]} {name}\n")
        self.wire = {"rbl_wire": f"{evaluate.rbl_wire(widths):.4e}"}

        found = {**read_yield.device_sizes(self.cell, "cell11t"),
                 **read_yield.device_sizes(self.deck, "column_periphery")}
        missing = [name for name in CELL_DEVICES + PERIPHERY_DEVICES if name not in found]
        if missing:
            raise read_yield.YieldError(f"no {', '.join(missing)} in the cell or the column")
        self.devices = {name: found[name] for name in CELL_DEVICES + PERIPHERY_DEVICES}
        self.sigmas = read_yield.threshold_sigmas(self.devices, mismatch.threshold_coefficients())

    def run(self, folder, corner, point):
        """Figures of one run with each device moved by point[device] sigma (positive is weaker)."""
        folder = self.out / folder
        folder.mkdir(parents=True, exist_ok=True)
        volts = {device: point.get(device, 0.0) * self.sigmas[device] for device in self.devices}
        cells = folder / "cells.spice"
        cells.write_text(self.cell + read_yield.offset_copy(
            self.cell, "cell11t", "cell11t_tested", {name: volts[name] for name in CELL_DEVICES}))
        periphery = read_yield.offset_copy(self.deck, "column_periphery", "column_periphery_tested",
                                           {name: volts[name] for name in PERIPHERY_DEVICES})
        deck = folder / "column.sp"
        deck.write_text(self.deck.replace(".ends column_periphery\n", ".ends column_periphery\n\n" + periphery, 1))
        process, temp = CORNERS[corner]
        return spice.simulate(deck, cells, folder / "run", process, temp, VDD, params=self.wire)

    def sample(self, folder, corner, seed):
        """Figures of the plain sizing column with the kit's mismatch, sample `seed`."""
        process, temp = CORNERS[corner]
        cells = self.out / "cells.spice"
        if not cells.exists():
            cells.write_text(self.cell)
        return spice.simulate(COLUMN, cells, self.out / folder, process, temp, VDD, seed=seed, params=self.wire)


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def dout_time(found, where):
    failed, dout_ps = read_yield.outcome(found, WINDOW_PS)
    if failed:
        raise read_yield.YieldError(f"{where}: DOUT did not fall within the window, so it has no time")
    return dout_ps


def sensitivities(column, corners, pool):
    """DOUT time at the nominal point and the central difference for 1 sigma of each device, in ps per sigma."""
    plan = [(corner, None, 0.0) for corner in corners]
    plan += [(corner, device, sign) for corner in corners for device in column.devices for sign in (1.0, -1.0)]

    def one(item):
        corner, device, sign = item
        name = "nominal" if device is None else f"{device}_{'plus' if sign > 0 else 'minus'}"
        found = column.run(f"sensitivity/{corner}/{name}", corner, {} if device is None else {device: sign})
        return item, dout_time(found, f"{corner} {name}")

    times = dict(pool.map(one, plan))
    result = {}
    for corner in corners:
        slopes = {device: (times[(corner, device, 1.0)] - times[(corner, device, -1.0)]) / 2
                  for device in column.devices}
        result[corner] = {"nominal_ps": times[(corner, None, 0.0)], "per_sigma_ps": slopes,
                          "plus_ps": {device: times[(corner, device, 1.0)] for device in column.devices},
                          "minus_ps": {device: times[(corner, device, -1.0)] for device in column.devices}}
    return result


def bisect(column, corner, label, direction, limit_ps):
    """Distance in sigma along `direction` at which the read 0 fails at `limit_ps`, with every point tried."""
    tried = []

    def fails(beta):
        point = {device: beta * value for device, value in direction.items()}
        found = column.run(f"distance/{corner}/{label}/{beta:.4f}", corner, point)
        failed, dout_ps = read_yield.outcome(found, limit_ps)
        tried.append({"beta": beta, "failed": failed, "dout_ps": dout_ps})
        return failed

    bracket = read_yield.distance(fails)
    return {"bracket": bracket, "beta": None if bracket is None else sum(bracket) / 2, "tried": tried}


def relinearise(column, corner, result, pool):
    """Sensitivities in ps per sigma at the last passing point of a bisection, each step making the read faster."""
    low = result["bracket"][0]
    base = {device: low * value for device, value in result["direction"].items()}
    at_base = next(item["dout_ps"] for item in result["tried"] if item["beta"] == low)
    steps = read_yield.faster_steps(result["direction"], REFINE_STEP)

    def one(device):
        point = dict(base, **{device: base[device] + steps[device]})
        found = column.run(f"refined/{corner}/{device}", corner, point)
        return device, (dout_time(found, f"{corner} refined {device}") - at_base) / steps[device]

    return dict(pool.map(one, column.devices))


def main():
    parser = argparse.ArgumentParser(description="first-order yield of the read 0 after a rewrite on the sizing "
                                                 "column, and a sampled check at one point")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--sampled-corner", default="ss_m40", choices=list(CORNERS))
    parser.add_argument("--samples", type=int, default=400)
    parser.add_argument("--target", type=float, default=2.0,
                        help="distance in sigma the sampled point is placed at when the 5 ns window is too far")
    parser.add_argument("--jobs", type=int, default=MOST_CORES)
    parser.add_argument("--out", default="/tmp/blemra-studies/read_yield")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    if out.is_relative_to(ROOT):
        sys.exit("run folders stay outside the repository")
    jobs = max(1, min(arguments.jobs, MOST_CORES))
    widths = sizes.load(SIZES, "cell11t")["width_um"]
    column = Column(widths, out)
    target = mismatch.sigmas_for(mismatch.cell_failure_target())
    report = {"widths_um": widths, "target_sigma": target, "sigma_mv": {
        device: round(value * 1e3, 3) for device, value in column.sigmas.items()}, "core_seconds": {}}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # SENSITIVITIES
        start = core_seconds()
        report["sensitivity"] = sensitivities(column, arguments.corners, pool)
        report["core_seconds"]["sensitivity"] = round(core_seconds() - start, 1)

        # DISTANCE TO FAILURE
        start = core_seconds()
        directions = {}
        for corner in arguments.corners:
            directions[(corner, "worst")] = read_yield.worst_direction(report["sensitivity"][corner]["per_sigma_ps"])
            directions[(corner, "rule")] = read_yield.rule_direction(column.sigmas)
        found = pool.map(lambda key: (key, bisect(column, key[0], key[1], directions[key], WINDOW_PS)), directions)
        report["distance"] = {}
        for (corner, label), result in found:
            result["direction"] = directions[(corner, label)]
            report["distance"].setdefault(corner, {})[label] = result
        for corner in arguments.corners:
            report["distance"][corner]["angle_deg"] = read_yield.angle(directions[(corner, "worst")],
                                                                       directions[(corner, "rule")])
        report["core_seconds"]["distance"] = round(core_seconds() - start, 1)

        # SECOND LINEARISATION
        # The sensitivities are taken again at the last passing point along the worst direction, and the
        # bisection is repeated along the new direction. A small change of beta shows that the first direction
        # was close to the most likely failing point.
        start = core_seconds()
        refined = {}
        for corner in arguments.corners:
            worst = report["distance"][corner]["worst"]
            if worst["bracket"] is None:
                continue
            slopes = relinearise(column, corner, worst, pool)
            refined[corner] = {"per_sigma_ps": slopes, "direction": read_yield.worst_direction(slopes)}
        found = pool.map(lambda corner: (corner, bisect(column, corner, "refined", refined[corner]["direction"],
                                                        WINDOW_PS)), refined)
        for corner, result in found:
            refined[corner].update(result)
            refined[corner]["angle_deg"] = read_yield.angle(refined[corner]["direction"],
                                                            report["distance"][corner]["worst"]["direction"])
        report["refined"] = refined
        report["core_seconds"]["refined"] = round(core_seconds() - start, 1)

        # SAMPLED CHECK
        # The sampled point must fail often enough to count: at a distance past 2.5 sigma the read is judged at
        # an earlier time T inside the same window, chosen as DOUT's time at the target distance.
        start = core_seconds()
        corner = arguments.sampled_corner
        worst = report["distance"][corner]["worst"]
        limit_ps, check = WINDOW_PS, worst
        if worst["beta"] is None or worst["beta"] > 2.5:
            point = {device: arguments.target * value for device, value in directions[(corner, "worst")].items()}
            limit_ps = dout_time(column.run(f"sampled/{corner}/limit", corner, point), f"{corner} limit")
            limit_ps = round(limit_ps, -1)
            check = bisect(column, corner, f"worst_{limit_ps:.0f}ps", directions[(corner, "worst")], limit_ps)
        seeds = range(1, arguments.samples + 1)
        drawn = list(pool.map(lambda seed: column.sample(f"sampled/{corner}/sample_{seed}", corner, seed), seeds))
        outcomes = [read_yield.outcome(found, limit_ps) for found in drawn]
        failures = sum(failed for failed, _ in outcomes)
        fallen = [dout_ps for _, dout_ps in outcomes if dout_ps is not None]
        low, high = read_yield.binomial_interval(failures, len(drawn))
        bracket = check["bracket"]
        report["sampled"] = {
            "corner": corner, "limit_ps": limit_ps, "samples": len(drawn), "failures": failures,
            "fraction": failures / len(drawn), "interval_95": [low, high],
            "beta": check["beta"], "bracket": bracket,
            "predicted": None if bracket is None else mismatch.failure_of(check["beta"]),
            "predicted_range": None if bracket is None else [mismatch.failure_of(bracket[1]),
                                                             mismatch.failure_of(bracket[0])],
            "failures_at_window": sum(read_yield.outcome(found, WINDOW_PS)[0] for found in drawn),
            "dout_mean_ps": statistics.fmean(fallen) if fallen else None,
            "dout_stdev_ps": statistics.stdev(fallen) if len(fallen) > 1 else None,
            "dout_ps": [dout_ps for _, dout_ps in outcomes],
            "bisection": check["tried"] if check is not worst else None,
        }
        report["core_seconds"]["sampled"] = round(core_seconds() - start, 1)

    (out / "read_yield.json").write_text(json.dumps(report, indent=1) + "\n")
    summary(report)
    return 0


def summary(report):
    print(f"target {report['target_sigma']:.2f} sigma")
    for corner, found in report["sensitivity"].items():
        print(f"{corner}: DOUT {found['nominal_ps']:.0f} ps at the nominal point")
        for device, value in found["per_sigma_ps"].items():
            print(f"  {device:12s} sigma {report['sigma_mv'][device]:6.2f} mV  {value:+8.1f} ps per sigma")
        for label in ("worst", "rule"):
            result = report["distance"][corner][label]
            shown = "beyond 8" if result["bracket"] is None else "{:.3f} to {:.3f}".format(*result["bracket"])
            print(f"  {label} direction: fails at {shown} sigma")
        print(f"  angle between them {report['distance'][corner]['angle_deg']:.1f} deg")
        refined = report["refined"].get(corner)
        if refined:
            shown = "beyond 8" if refined["bracket"] is None else "{:.3f} to {:.3f}".format(*refined["bracket"])
            print(f"  relinearised at the last passing point: fails at {shown} sigma, "
                  f"{refined['angle_deg']:.1f} deg from the worst direction")
            print("   ", ", ".join(f"{device} {value:+.1f}" for device, value in refined["per_sigma_ps"].items()))
    sampled = report["sampled"]
    low, high = sampled["interval_95"]
    print(f"sampled at {sampled['corner']}, DOUT judged at {sampled['limit_ps']:.0f} ps: {sampled['failures']} of "
          f"{sampled['samples']} failed ({sampled['fraction']:.4f}, 95 % {low:.4f} to {high:.4f}); "
          f"Phi(-beta) = {sampled['predicted']} at beta {sampled['beta']}")
    print("core-seconds", report["core_seconds"])


if __name__ == "__main__":
    sys.exit(main())
