"""Arming-device study of the bias start-up."""

import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from daylight_sense_cells import ngspice
from daylight_sense_cells.sizing import rhigh_length_for

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "arming"
COMMAND = "python3 -m daylight_sense_cells.studies.arming --out doc/arming_study.csv"

# Sweep
PROCESS_CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 100)
SUPPLIES = (2.0, 3.3)
RESISTOR_CORNERS = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
TRIGGER_SWING = 0.3
COLD = ("ss", -40)
HOT = ("ff", 100)

# Window
COLD_MINIMUM = 50e-15
RECHARGE_RATIO = 4
BIAS_NOMINAL = 0.976e-9
BIAS_HOT_BCS = 1.966
HOT_LIMIT = 0.5 * RECHARGE_RATIO * BIAS_NOMINAL * BIAS_HOT_BCS
HOT_LIMIT_NOMINAL = 0.5 * RECHARGE_RATIO * BIAS_NOMINAL

# ngspice's default abstol of 1 pA is far above the currents studied here,
# so its operating point could stop with femtoamperes unbalanced.
ABSTOL = 1e-17
AC_FREQUENCY = 1e6
X_TOLERANCE = 1e-3
WORKERS = 2

# Resistor of the replica candidate, the core's 42.7 MOhm at w = 0.5 um
REPLICA_RESISTANCE = 42.7e6
RHIGH_WIDTH = 0.5
RHIGH_SEGMENT = 20.0


class ArmingError(Exception):
    """A run or a figure of the study that cannot be used."""


@dataclass(frozen=True)
class Candidate:
    name: str
    description: str
    realizable: bool
    arming_type: str      # nmos pulls X down from VDD, pmos pulls it up from VSS
    lines: tuple
    gate: str = ""        # node that drives the gate of the device on X, if any

    @property
    def probe(self):
        return f"@n.xarm.nsg13_hv_{self.arming_type}[ide]"

    def x_levels(self, vdd):
        """X at both ends of the trigger swing, in sweep order."""
        if self.arming_type == "nmos":
            return round(vdd - TRIGGER_SWING, 6), vdd
        return 0.0, TRIGGER_SWING


def nmos(name, d, g, s, w, l, ng=1):
    return f"X{name} {d} {g} {s} 0 sg13_hv_nmos w={w}u l={l}u ng={ng}"


def pmos(name, d, g, s, w, l, ng=1):
    return f"X{name} {d} {g} {s} vdd sg13_hv_pmos w={w}u l={l}u ng={ng}"


def series(kind, prefix, top, gate, bottom, count, w, l):
    """count equal devices in series from top to bottom on one gate; the one at top is named prefix."""
    nodes = [top] + [f"{prefix}_{index}" for index in range(1, count)] + [bottom]
    names = [prefix] + [f"{prefix}{index}" for index in range(2, count + 1)]
    if kind == "nmos":
        return [nmos(names[index], nodes[index], gate, nodes[index + 1], w, l) for index in range(count)]
    return [pmos(names[index], nodes[index + 1], gate, nodes[index], w, l) for index in range(count)]


def replica_resistor():
    """The rhigh line of the replica candidate and its segment length and bends."""
    length, bends = rhigh_length_for(REPLICA_RESISTANCE, RHIGH_WIDTH, RHIGH_SEGMENT)
    return f"Xref vdd gate 0 rhigh w={RHIGH_WIDTH}e-6 l={length}e-6 b={bends}", length, bends


def candidates():
    """Every attempt in the order it was tried."""
    resistor, length, bends = replica_resistor()
    stack = ("vdd", "stack_1", "stack_2", "stack_3", "gate")
    return [
        Candidate(
            "fixed_gate",
            "Four 0.3/10 um sg13_hv_nmos in series from X to VSS with the gate held at 0.46 V by an ideal "
            "source. A test fixture that shows what the device alone spans, not a circuit.",
            False, "nmos",
            ("Vgate gate 0 0.46", *series("nmos", "arm", "x", "gate", "0", 4, 0.3, 10)),
            "gate"),
        Candidate(
            "divider_gate",
            "0.3/10 um sg13_hv_nmos from X to VSS. Its gate is the middle of a divider of a 10/0.45 um "
            "NMOS at V_GS = 0 from VDD and a diode-connected 0.3/10 um NMOS to VSS.",
            True, "nmos",
            (nmos("top", "vdd", "gate", "gate", 10, 0.45), nmos("diode", "gate", "gate", "0", 0.3, 10),
             nmos("arm", "x", "gate", "0", 0.3, 10)),
            "gate"),
        Candidate(
            "diode_stack_gate",
            "0.3/10 um sg13_hv_nmos from X to VSS. Its gate is the foot of four diode-connected 0.3/10 um "
            "PMOS in series from VDD over a diode-connected 0.3/10 um NMOS to VSS.",
            True, "nmos",
            (*[pmos(f"stack{index}", stack[index], stack[index], stack[index - 1], 0.3, 10) for index in range(1, 5)],
             nmos("diode", "gate", "gate", "0", 0.3, 10), nmos("arm", "x", "gate", "0", 0.3, 10)),
            "gate"),
        Candidate(
            "off_wide",
            "10/0.45 um sg13_hv_nmos from X to VSS with its gate on its source (V_GS = 0), plain leakage "
            "at W/L = 22.",
            True, "nmos",
            (nmos("arm", "x", "0", "0", 10, 0.45),)),
        Candidate(
            "off_stack",
            "Two 10/0.45 um sg13_hv_nmos in series from X to VSS with both gates at VSS, plain leakage "
            "of a stack.",
            True, "nmos",
            (nmos("arm", "x", "0", "mid", 10, 0.45), nmos("arm2", "mid", "0", "0", 10, 0.45))),
        Candidate(
            "replica_rhigh",
            f"Replica bias. An rhigh of {REPLICA_RESISTANCE / 1e6:.1f} MOhm (w 0.5 um, {bends + 1} segments "
            f"of {length:g} um) from VDD feeds a diode-connected 10/10 um NMOS, and four 0.3/10 um NMOS in "
            "series on its gate pull X to VSS.",
            True, "nmos",
            (resistor, nmos("diode", "gate", "gate", "0", 10, 10),
             *series("nmos", "arm", "x", "gate", "0", 4, 0.3, 10)),
            "gate"),
        Candidate(
            "replica_junction_pmos",
            "Replica bias from a junction, topology turned over (PMOS arming, NMOS injection switch). A "
            "20/0.45 um NMOS with drain and source on ref and gate at VSS sinks its junction leakage from "
            "three diode-connected 0.3/10 um PMOS in series from VDD. A 1/1 um PMOS on ref pulls X up.",
            True, "pmos",
            (nmos("junction", "ref", "0", "ref", 20, 0.45, 20),
             *series("pmos", "pdiode", "vdd", "ref", "ref", 3, 0.3, 10),
             pmos("arm", "x", "ref", "vdd", 1, 1)),
            "ref"),
        Candidate(
            "replica_junction_nmos",
            "Replica bias from a junction with the NMOS arming device kept. The junction of a 20/0.45 um NMOS "
            "(drain and source on ref, gate at VSS) sinks from two diode-connected 0.3/10 um PMOS in series "
            "from VDD. A 1/1 um PMOS mirror feeds a diode-connected 0.3/10 um NMOS, and a 0.3/2 um NMOS on "
            "its gate pulls X to VSS.",
            True, "nmos",
            (nmos("junction", "ref", "0", "ref", 20, 0.45, 20),
             *series("pmos", "pdiode", "vdd", "ref", "ref", 2, 0.3, 10),
             pmos("mirror", "gate", "ref", "vdd", 1, 1), nmos("ndiode", "gate", "gate", "0", 0.3, 10),
             nmos("arm", "x", "gate", "0", 0.3, 2)),
            "gate"),
    ]


def by_name(name):
    for candidate in candidates():
        if candidate.name == name:
            return candidate
    raise ArmingError(f"no candidate {name!r}")


def figure_names(candidate):
    """The figures a deck of this candidate prints, in order."""
    names = ["x_a", "x_b", "arming_a", "arming_b", "supply_a", "supply_b"]
    if candidate.gate:
        names += ["gate_a", "gate_b"]
    return names + ["c_x"]


def deck_name(candidate, corner, temperature, vdd):
    sign = "m" if temperature < 0 else ""
    return f"{candidate.name}_{corner}_{sign}{abs(temperature)}c_{vdd:.1f}v".replace(".", "v")


def deck_text(candidate, corner, temperature, vdd):
    """One ngspice deck: the candidate at one corner, temperature and supply."""
    x_a, x_b = candidate.x_levels(vdd)
    probe = candidate.probe
    lines = [
        f"* Arming study: {candidate.name} at {corner}, {temperature} C, VDD {vdd} V",
        f".lib cornerMOShv.lib mos_{corner}",
        f".lib cornerRES.lib {RESISTOR_CORNERS[corner]}",
        f".temp {temperature}",
        f".option abstol={ABSTOL:g}",
        "",
        "* Supply and start-up node",
        f"Vdd vdd 0 {vdd}",
        f"Vx x 0 dc {x_a} ac 1",
        "",
        "* Candidate",
        *candidate.lines,
        "",
        ".control",
        "set width=1000",
        "set numdgt=7",
        # Turn off the transient fallback of op, which can report a point
        # far from the DC solution at these currents.
        "optran 1 1 1 0 10u 0",
        f"save {probe} i(vdd) i(vx) v(x)" + (f" v({candidate.gate})" if candidate.gate else ""),
        "",
        "* Sweep X over the trigger swing",
        f"dc vx {x_a} {x_b} {x_b - x_a:g}",
        "let x_level = v(x)",
        f"let arming = {probe}",
        "let supply = -i(vdd)",
        "let x_a = x_level[0]",
        "let x_b = x_level[1]",
        "let arming_a = arming[0]",
        "let arming_b = arming[1]",
        "let supply_a = supply[0]",
        "let supply_b = supply[1]",
        "print x_a x_b arming_a arming_b supply_a supply_b",
    ]
    if candidate.gate:
        lines += [f"let gate_level = v({candidate.gate})", "let gate_a = gate_level[0]", "let gate_b = gate_level[1]",
                  "print gate_a gate_b"]
    lines += [
        "",
        "* Capacitance added to X at the first X level",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let c_x = -imag(i(vx)) / (2 * pi * {AC_FREQUENCY:g})",
        "print c_x",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    """The values printed as 'name = number', each printed exactly once.

    A line that names a figure but holds no single finite number fails, and
    so does a figure printed twice or not at all.
    """
    try:
        return ngspice.figures(text, names)
    except ngspice.FigureError as error:
        raise ArmingError(str(error)) from error


def errors(log):
    """The lines of an ngspice log that report a failure."""
    return ngspice.errors(log)


def prepare(folder):
    """Copy the kit's start-up file with one thread into a run folder; return the run environment."""
    try:
        return ngspice.prepare(folder)
    except ngspice.NgspiceError as error:
        raise ArmingError(str(error)) from error


def run_deck(deck, names, environment):
    """Run one deck in its folder and return its figures; any ngspice error fails."""
    result = ngspice.run_deck(deck, environment)
    if result.failure:
        raise ArmingError(result.failure)
    return read_figures(result.log, names)


@dataclass(frozen=True)
class Run:
    candidate: Candidate
    corner: str
    temperature: int
    vdd: float


def runs(selected):
    """The fixed list of runs, candidate by candidate."""
    return [Run(candidate, corner, temperature, vdd) for candidate in selected for corner in PROCESS_CORNERS
            for temperature in TEMPERATURES for vdd in SUPPLIES]


def simulate(run, folder, environment):
    """Write and run one deck; return its figures after checking the X levels."""
    candidate = run.candidate
    deck = folder / f"{deck_name(candidate, run.corner, run.temperature, run.vdd)}.sp"
    deck.write_text(deck_text(candidate, run.corner, run.temperature, run.vdd))
    figures = run_deck(deck, figure_names(candidate), environment)
    for key, level in zip(("x_a", "x_b"), candidate.x_levels(run.vdd)):
        if abs(figures[key] - level) > X_TOLERANCE:
            raise ArmingError(f"{deck.name}: {key} is {figures[key]} V, not {level} V")
    return figures


@dataclass(frozen=True)
class Verdict:
    least_cold: float
    greatest_hot: float
    closes: bool


def judge(cold_currents, hot_currents, cold_minimum=COLD_MINIMUM, hot_limit=HOT_LIMIT):
    """The least current at ss_cold, the greatest at ff_hot, and whether both meet their bounds."""
    cold_currents, hot_currents = list(cold_currents), list(hot_currents)
    if not cold_currents or not hot_currents:
        raise ArmingError("the window needs currents at both ends")
    least, greatest = min(cold_currents), max(hot_currents)
    return Verdict(least, greatest, least >= cold_minimum and greatest <= hot_limit)


def currents(results, candidate, corner, temperature):
    """Arming currents of one candidate at one corner and temperature, both supplies and both X levels."""
    values = []
    for run, figures in results:
        if run.candidate.name == candidate.name and (run.corner, run.temperature) == (corner, temperature):
            values += [figures["arming_a"], figures["arming_b"]]
    return values


def significant(value, digits=3):
    """A number rounded to a few significant digits, written without an exponent."""
    text = f"{value + 0.0:.{digits}g}"
    if "e" in text:
        text = f"{float(text):.20f}".rstrip("0").rstrip(".")
    return text


def summary_row(attempt, candidate, results):
    """One line of the committed summary."""
    verdict = judge(currents(results, candidate, *COLD), currents(results, candidate, *HOT))
    own = [figures for run, figures in results if run.candidate.name == candidate.name]
    both_positive = verdict.least_cold > 0 and verdict.greatest_hot > 0
    return {
        "attempt": attempt,
        "candidate": candidate.name,
        "realizable": "yes" if candidate.realizable else "no",
        "description": candidate.description,
        "i_ss_cold_fA": significant(verdict.least_cold * 1e15),
        "i_ff_hot_nA": significant(verdict.greatest_hot * 1e9),
        "window_closes": "yes" if verdict.closes else "no",
        "cold_margin": significant(verdict.least_cold / COLD_MINIMUM),
        "hot_margin": significant(HOT_LIMIT / verdict.greatest_hot) if both_positive else "none",
        "hot_margin_nominal_ib": significant(HOT_LIMIT_NOMINAL / verdict.greatest_hot) if both_positive else "none",
        "decades_cold_to_hot": (f"{math.log10(verdict.greatest_hot / verdict.least_cold):.2f}" if both_positive
                                else "none"),
        "i_vdd_max_nA": significant(max(max(f["supply_a"], f["supply_b"]) for f in own) * 1e9),
        "c_x_fF": significant(max(f["c_x"] for f in own) * 1e15),
    }


SUMMARY_COLUMNS = ["attempt", "candidate", "realizable", "description", "i_ss_cold_fA", "i_ff_hot_nA",
                   "window_closes", "cold_margin", "hot_margin", "hot_margin_nominal_ib", "decades_cold_to_hot",
                   "i_vdd_max_nA", "c_x_fF"]

RUN_COLUMNS = ["candidate", "corner", "temperature", "vdd", "x_a", "x_b", "arming_a", "arming_b", "supply_a",
               "supply_b", "gate_a", "gate_b", "c_x"]


def write_runs(path, results):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, RUN_COLUMNS)
        writer.writeheader()
        for run, figures in results:
            row = {"candidate": run.candidate.name, "corner": run.corner, "temperature": run.temperature,
                   "vdd": run.vdd}
            row.update({key: f"{value:.6e}" for key, value in figures.items()})
            writer.writerow(row)


def write_summary(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}\n")
        writer = csv.DictWriter(handle, SUMMARY_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def study(selected, folder):
    """Run every deck of the selected candidates, two at a time; return (run, figures) in run order."""
    environment = prepare(folder)
    plan = runs(selected)
    print(f"arming study: {len(plan)} runs of {len(selected)} candidates in {folder}")

    def one(index_run):
        index, run = index_run
        figures = simulate(run, folder, environment)
        print(f"[{index + 1}/{len(plan)}] {run.candidate.name} {run.corner} {run.temperature} C {run.vdd} V: "
              f"{figures['arming_a']:.3e} A, {figures['arming_b']:.3e} A", flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures = list(pool.map(one, enumerate(plan)))
    return list(zip(plan, figures))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True, help="summary CSV, one row per candidate")
    parser.add_argument("--run-dir", type=Path, default=BUILD / "run", help="folder for the decks and logs")
    parser.add_argument("--only", nargs="+", metavar="CANDIDATE", help="run these candidates only")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        selected = [by_name(name) for name in args.only] if args.only else candidates()
        results = study(selected, args.run_dir)
    except ArmingError as error:
        print(f"arming study failed: {error}", file=sys.stderr)
        return 1

    # Write every run, then the summary
    runs_csv = args.run_dir / "arming_runs.csv"
    write_runs(runs_csv, results)
    order = {candidate.name: attempt for attempt, candidate in enumerate(candidates(), 1)}
    rows = [summary_row(order[candidate.name], candidate, results) for candidate in selected]
    write_summary(args.out, rows)
    for row in rows:
        print(f"{row['attempt']} {row['candidate']}: {row['i_ss_cold_fA']} fA at ss_cold, "
              f"{row['i_ff_hot_nA']} nA at ff_hot, window closes: {row['window_closes']}")
    print(f"wrote {runs_csv} and {args.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
