"""Device tables of the sense unit and diodes."""

import csv
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy

from daylight_sense_cells import ngspice
from daylight_sense_cells.sizing.offset import offset, pair_ratio
from daylight_sense_cells.sizing.physics import thermal_voltage

ROOT = Path(__file__).resolve().parents[2]
DATA = ROOT / "daylight_sense_cells" / "data"
UNIT_TABLE = "unit_pmos.csv"
DIODE_TABLE = "diodes.csv"
RUNS = ROOT / "build" / "sizing" / "characterise"
COMMAND = "python3 -m daylight_sense_cells.sizing --characterise daylight_sense_cells/data"

UNIT_SIZE = (1.0, 1.0)              # W, L in um
NMOS_DIODE = (1.0, 1.0)
PMOS_DIODE = (1.0, 10.0)

# Sweeps
SWEEP_SUPPLY = 3.3
SWEEP_STEP = 0.01
DIODE_SWEEP = (0.2e-9, 4.0e-9, 0.05e-9)

# Fine current tolerance, since the diodes run at a nanoampere
ABSTOL = 1e-15

# The unit's current must rise steadily from below this
RISING_FLOOR = 1e-12

UNIT_COLUMNS = ["process", "temp_c", "vds_v", "vsg_v", "id_a"]
DIODE_COLUMNS = ["process", "temp_c", "current_a", "vgs_nmos_v", "vsg_pmos_v"]


class TableError(Exception):
    """A device table or run that cannot be used."""


def conditions(corners):
    """The distinct (process, temperature) of the corners, in their order."""
    found = []
    for corner in corners:
        if corner.condition not in found:
            found.append(corner.condition)
    return found


def sense_drain_voltage(celsius):
    """V_DS of the sense element, the pair's offset at a temperature."""
    return offset(pair_ratio(), celsius)


def deck(process, celsius):
    """The ngspice deck of one process and temperature."""
    vds = sense_drain_voltage(celsius)
    start, stop, step = DIODE_SWEEP
    return f"""* Sense unit and reference diodes at {process}, {celsius:g} C
.lib cornerMOShv.lib mos_{process}
.temp {celsius:g}
.option abstol={ABSTOL:g}

* Sense unit at V_DS = {vds * 1e3:.4f} mV, bulk on source
Vsource source 0 {SWEEP_SUPPLY}
Vdrain drain 0 {SWEEP_SUPPLY - vds:.9f}
Vgate gate 0 {SWEEP_SUPPLY}
Xunit drain gate source source sg13_hv_pmos w={UNIT_SIZE[0]}u l={UNIT_SIZE[1]}u ng=1

* Diodes
Vdd vdd 0 {SWEEP_SUPPLY}
Inmos vdd ndiode {start:g}
Xndiode ndiode ndiode 0 0 sg13_hv_nmos w={NMOS_DIODE[0]}u l={NMOS_DIODE[1]}u ng=1
Ipmos pdiode 0 {start:g}
Xpdiode pdiode pdiode vdd vdd sg13_hv_pmos w={PMOS_DIODE[0]}u l={PMOS_DIODE[1]}u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vgate {SWEEP_SUPPLY} 0 -{SWEEP_STEP}
let vsg = {SWEEP_SUPPLY} - v(gate)
let id = -i(Vsource)
wrdata unit.txt vsg id
dc Inmos {start:g} {stop:g} {step:g}
let vgs = v(ndiode)
wrdata nmos.txt vgs
dc Ipmos {start:g} {stop:g} {step:g}
let vsg_p = {SWEEP_SUPPLY} - v(pdiode)
wrdata pmos.txt vsg_p
.endc
.end
"""


def run_ngspice(text, folder):
    """Run a deck with one thread in a folder of its own; return the log."""
    # Start clean, so that no output of an earlier run is read
    if folder.exists():
        shutil.rmtree(folder)

    try:
        result = ngspice.run(text, folder, "deck.sp")
    except ngspice.NgspiceError as error:
        raise TableError(str(error)) from error
    if result.failure:
        raise TableError(result.failure)
    return result.log


def read_columns(path, names):
    """The columns of a wrdata file with vector names, as lists of floats, by name."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if any(name not in header for name in names):
        raise TableError(f"{path} has columns {header}, not {names}")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise TableError(f"{path}: garbled line {line!r}")
        for name in names:
            columns[name].append(float(words[header.index(name)]))
    return columns


def characterise_condition(process, celsius, runs=RUNS):
    """Run one process and temperature; return (unit rows, diode rows) for the tables."""
    folder = runs / f"{process}_{celsius:g}C"
    print(f"characterising {process} at {celsius:g} C in {folder}", flush=True)
    run_ngspice(deck(process, celsius), folder)
    unit = read_columns(folder / "unit.txt", ["vsg", "id"])
    nmos = read_columns(folder / "nmos.txt", ["i-sweep", "vgs"])
    pmos = read_columns(folder / "pmos.txt", ["i-sweep", "vsg_p"])
    if nmos["i-sweep"] != pmos["i-sweep"]:
        raise TableError(f"the diode sweeps of {process} at {celsius:g} C have different currents")

    # Sort by V_SG and write fixed digits
    vds = sense_drain_voltage(celsius)
    unit_rows = sorted((round(vsg, 6) + 0.0, current) for vsg, current in zip(unit["vsg"], unit["id"]))
    unit_rows = [[process, f"{celsius:g}", f"{vds:.7g}", f"{vsg:.3f}", f"{current:.6e}"] for vsg, current in unit_rows]
    diode_rows = [[process, f"{celsius:g}", f"{current:.4e}", f"{vgs:.6f}", f"{vsg:.6f}"]
                  for current, vgs, vsg in zip(nmos["i-sweep"], nmos["vgs"], pmos["vsg_p"])]
    return unit_rows, diode_rows


def unit_comment():
    return (f"# sg13_hv_pmos W {UNIT_SIZE[0]} um L {UNIT_SIZE[1]} um, bulk on source, "
            "V_DS = ln(13/6) V_T at temp_c, V_SG swept")


def diode_comment():
    return (f"# Diode-connected sg13_hv_nmos W {NMOS_DIODE[0]} um L {NMOS_DIODE[1]} um and sg13_hv_pmos "
            f"W {PMOS_DIODE[0]} um L {PMOS_DIODE[1]} um, each on the current in current_a")


def write_table(path, comment, columns, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {COMMAND}; do not edit\n{comment}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def characterise(corners, data=DATA, runs=RUNS):
    """Write both tables for every process and temperature of the corners."""
    unit_rows, diode_rows = [], []
    for process, celsius in conditions(corners):
        unit, diodes = characterise_condition(process, celsius, runs)
        unit_rows += unit
        diode_rows += diodes
    data = Path(data)
    data.mkdir(parents=True, exist_ok=True)
    write_table(data / UNIT_TABLE, unit_comment(), UNIT_COLUMNS, unit_rows)
    write_table(data / DIODE_TABLE, diode_comment(), DIODE_COLUMNS, diode_rows)
    return data / UNIT_TABLE, data / DIODE_TABLE


def read_table(path, columns):
    """Rows of a committed table as {(process, temperature): [row of floats]}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no device table at {path}; run {COMMAND}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith(f"# Generated by {COMMAND}"):
        raise TableError(f"{path.name} does not start with its generator command")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.reader(body)
    header = next(reader, None)
    if header != columns:
        raise TableError(f"{path.name} has the columns {header}, not {columns}")
    rows = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(columns):
            raise TableError(f"{path.name}: garbled row {number}: {row}")
        try:
            values = [float(value) for value in row[2:]]
            key = (row[0], float(row[1]))
        except ValueError as error:
            raise TableError(f"{path.name}: garbled row {number}: {row}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path.name}: row {number} holds a value that is not finite")
        rows.setdefault(key, []).append(values)
    if not rows:
        raise TableError(f"{path.name} holds no rows")
    return rows


@dataclass
class UnitCurve:
    """Current of one sense unit against V_SG at one process and temperature."""
    vds: float
    vsg: numpy.ndarray
    current: numpy.ndarray

    def __post_init__(self):
        if len(self.vsg) < 2 or numpy.any(numpy.diff(self.vsg) <= 0):
            raise TableError("the unit table's V_SG is not a rising sweep")

        # Keep the sweep above the last point where the current fails to rise.
        # At ss and -40 C the leakage near V_SG = 0 wobbles at 1e-17 A.
        falls = numpy.nonzero((numpy.diff(self.current) <= 0) | (self.current[1:] <= 0))[0]
        if len(falls):
            self.vsg, self.current = self.vsg[falls[-1] + 1:], self.current[falls[-1] + 1:]
            if len(self.current) < 2 or self.current[0] > RISING_FLOOR:
                raise TableError(f"the unit table's current stops rising above {RISING_FLOOR:g} A")
        if self.current[0] <= 0:
            raise TableError("the unit table holds a current of zero or below")
        self.log_current = numpy.log(self.current)

    def current_at(self, vsg):
        """Unit current at a V_SG inside the sweep, interpolated in log current."""
        if not self.vsg[0] <= vsg <= self.vsg[-1]:
            raise ValueError(f"V_SG = {vsg:.3f} V lies outside the table's {self.vsg[0]:.2f} V to {self.vsg[-1]:.2f} V")
        return float(numpy.exp(numpy.interp(vsg, self.vsg, self.log_current)))

    def vsg_for(self, current):
        """V_SG at which the unit carries a current, or None outside the table."""
        if not self.current[0] <= current <= self.current[-1]:
            return None
        return float(numpy.interp(math.log(current), self.log_current, self.vsg))

    def transconductance_ratio(self, vsg, step=SWEEP_STEP):
        """g_m / I in 1/V, d ln I / dV_SG over one sweep step either side of a V_SG."""
        return (math.log(self.current_at(vsg + step)) - math.log(self.current_at(vsg - step))) / (2 * step)

    def slope_factor(self, current, celsius):
        """n from the weak-inversion slope over one decade about a current."""
        low, high = self.vsg_for(current / math.sqrt(10)), self.vsg_for(current * math.sqrt(10))
        if low is None or high is None:
            raise ValueError(f"the unit table does not span a decade about {current:.3g} A")
        return (high - low) / (thermal_voltage(celsius) * math.log(10))


@dataclass
class DiodeCurve:
    """Gate voltages of the two reference diodes against their current."""
    current: numpy.ndarray
    nmos_vgs: numpy.ndarray
    pmos_vsg: numpy.ndarray

    def __post_init__(self):
        if len(self.current) < 2 or numpy.any(numpy.diff(self.current) <= 0) or self.current[0] <= 0:
            raise TableError("the diode table's current is not a rising sweep above zero")
        self.log_current = numpy.log(self.current)

    def _at(self, values, current):
        if not self.current[0] <= current <= self.current[-1]:
            raise ValueError(f"{current:.3g} A lies outside the diode table's {self.current[0]:.3g} A to "
                             f"{self.current[-1]:.3g} A")
        return float(numpy.interp(math.log(current), self.log_current, values))

    def nmos_at(self, current):
        return self._at(self.nmos_vgs, current)

    def pmos_at(self, current):
        return self._at(self.pmos_vsg, current)

    def nmos_slope_factor(self, current, celsius):
        """n of the NMOS diode from dV_GS / d ln I over a factor of two about a current."""
        step = math.sqrt(2)
        rise = self.nmos_at(current * step) - self.nmos_at(current / step)
        return rise / (thermal_voltage(celsius) * math.log(2))


def read_unit_curves(data=DATA):
    """{(process, temperature): UnitCurve} from the committed unit table."""
    curves = {}
    for key, rows in read_table(Path(data) / UNIT_TABLE, UNIT_COLUMNS).items():
        table = numpy.array(rows)
        if numpy.ptp(table[:, 0]) > 1e-9:
            raise TableError(f"the unit table gives more than one V_DS at {key}")
        curves[key] = UnitCurve(float(table[0, 0]), table[:, 1], table[:, 2])
    return curves


def read_diode_curves(data=DATA):
    """{(process, temperature): DiodeCurve} from the committed diode table."""
    curves = {}
    for key, rows in read_table(Path(data) / DIODE_TABLE, DIODE_COLUMNS).items():
        table = numpy.array(rows)
        curves[key] = DiodeCurve(table[:, 0], table[:, 1], table[:, 2])
    return curves


def curve_for(curves, corner):
    """The curve of a corner's process and temperature, failing where the table has none."""
    if corner.condition not in curves:
        raise TableError(f"the device tables hold no {corner.process} at {corner.temperature:g} C "
                         f"for corner {corner.name}; run {COMMAND}")
    return curves[corner.condition]
