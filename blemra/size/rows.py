import dataclasses
import statistics
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sram11t.limits.toml"
GUARD_BAND = 0.15
MISSING = 1e3  # the violation of a row whose figure is missing: far above any figure's own

# bench: deck and post script
BENCHES = {
    "snm": ("benches/snm.sp", "benches/snm_post.py"),
    "write": ("benches/write.sp", "benches/write_post.py"),
    "drv": ("benches/drv.sp", None),
    "disturb": ("benches/disturb.sp", "benches/disturb_post.py"),
    "leak": ("benches/leak.sp", "benches/leak_post.py"),
    "column": ("benches/column.sp", None),
    "column_hs": ("benches/column.sp", None),  # on the cell with M9 and M10 shifted against the read
}

# The tile's read bench is not built, so the sizing column stands in for its figures. DOUT is sampled at 85 % of
# the read window there, which is the guard band of a row that counts errors.
STAND_INS = {"read.rbl_100mv_ps": "column.rbl_100mv_ps", "read.dout_errors": "column.dout_errors_guard"}

# benches that run on the winning sizes only
LATER = {"pattern", "wake"}


class RowError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str  # BENCH.NAME as the optimiser measures it
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple | None  # None: every corner
    vdd: float | None  # None: the corner's supply
    samples: int = 0
    statistic: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def guarded(self, band=GUARD_BAND):
        """The bound with the guard band taken off the limit.

        A share that cannot pass 100 % (read SNM over hold SNM) keeps the band on its distance from 100 %, since
        90 % raised by 15 % could never be met.
        """
        if self.minimum is not None:
            if self.unit == "%":
                return self.minimum + band * (100 - self.minimum)
            return self.minimum * (1 + band)
        return self.maximum * (1 - band)

    def violation(self, value, band=GUARD_BAND):
        """How far a figure lies beyond the guarded bound, relative to it; zero or less is met."""
        if value is None:
            return MISSING
        bound = self.guarded(band)
        scale = abs(bound) or 1.0
        excess = bound - value if self.minimum is not None else value - bound
        return excess / scale

    def worst(self, values):
        """The worst of a row's figures: the least for a lower bound, the greatest for an upper bound."""
        return min(values) if self.minimum is not None else max(values)

    def statistic_of(self, samples):
        """A mismatch row's figure from its samples; only the 3-sigma bound about the mean is used here."""
        if len(samples) < 2:
            raise RowError(f"row {self.name}: {len(samples)} samples, at least 2 needed")
        spread = 3 * statistics.stdev(samples)
        mean = statistics.fmean(samples)
        return mean - spread if self.minimum is not None else mean + spread


# OWN ROWS
# The read 0 after a rewrite under mismatch (case S1): the column reads with M9 and M10 of every cell moved against
# the read by the distance in sigma that 99 % of 8x8 tiles need (blemra/mismatch.py), at the corners of the
# project's row read_correct_mc. DOUT is sampled at 85 % of the read window, as for read_correct.
OWN_ROWS = (
    Row("read_correct_hs", "column_hs.dout_errors_guard", None, 0, "", ("ss_m40", "sf_m40"), None),
)


def load(path=LIMITS):
    """The rows the optimiser holds, and the rows it leaves out with the reason."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise RowError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path}: can't be read: {error}") from None

    rows, left_out = [], {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        figure = entry.get("figure", "")
        if not name or "." not in figure:
            raise RowError(f"{path}: a row without a name or a BENCH.NAME figure: {entry}")
        bench = figure.split(".")[0]
        if entry.get("stretch"):
            left_out[name] = "stretch row, gates nothing"
            continue
        if bench in LATER:
            left_out[name] = f"the {bench} bench runs on the winning sizes only"
            continue
        figure = STAND_INS.get(figure, figure)
        if figure.split(".")[0] not in BENCHES:
            raise RowError(f"{path}: row {name} needs bench {bench}, which the optimiser does not run")

        minimum, maximum = entry.get("min"), entry.get("max")
        if (minimum is None) == (maximum is None):
            raise RowError(f"{path}: row {name} must have exactly one of min and max")
        at = entry.get("at", {})
        if set(at) - {"vdd"} or isinstance(at.get("vdd"), list):
            raise RowError(f"{path}: row {name} sets {at}; the optimiser takes a single vdd only")
        samples = entry.get("samples", 0)
        statistic = entry.get("statistic", "")
        if samples and statistic != "3sigma":
            raise RowError(f"{path}: row {name} asks for the statistic {statistic or 'every sample'}; "
                           "the optimiser computes 3sigma only")
        corners = entry.get("corners")
        rows.append(Row(name, figure, minimum, maximum, entry.get("unit", ""),
                        tuple(corners) if corners else None, at.get("vdd"), samples, statistic))
    corners = {entry["name"]: entry for entry in data.get("corner", [])}
    rows.extend(OWN_ROWS)
    if len(rows) == len(OWN_ROWS) or not corners:
        raise RowError(f"{path}: no rows or no corners")
    return rows, left_out, corners
