"""ngspice runs with the kit's start-up file."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"
START_UP = Path(PDK) / "libs.tech" / "ngspice" / ".spiceinit"
ONE_THREAD = "set num_threads=1"

# A stepping warning voids a run too. After a failed operating point, a later
# analysis of the same run was seen to settle where KCL failed by picoamperes.
# The words error and fatal count only as whole words, since a figure such
# as "errors = 0" begins with one of them.
ERROR = re.compile(r"(^\s*error\b|^\s*fatal\b|failed|could not|aborted|singular|too many iterations)", re.IGNORECASE)

LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NgspiceError(Exception):
    """An ngspice run that cannot start: no simulator, no kit or no start-up file."""


class FigureError(NgspiceError):
    """Output of a run that does not hold the figures asked for."""


@dataclass(frozen=True)
class Result:
    deck: Path
    returncode: int
    log: str
    errors: list

    @property
    def failure(self):
        """A message naming the exit code and the first error lines, or None for a clean run."""
        if self.returncode == 0 and not self.errors:
            return None
        return f"ngspice failed ({self.returncode}) on {self.deck}: {'; '.join(self.errors[:3])}"


STEPPING_GAVE_UP = "Warning: Dynamic gmin stepping failed"
STEPPING_DONE = "True gmin stepping completed"


def unresolved(result):
    """The error lines of a run, less each dynamic gmin stepping that true gmin stepping then completed.

    A closed loop whose operating point ngspice reaches only by true gmin
    stepping logs the first warning, which the sign-off takes as a warning.
    Every other line, and every warning without its completion, stays.
    """
    completed = result.log.count(STEPPING_DONE)
    kept = []
    for line in result.errors:
        if line == STEPPING_GAVE_UP and completed > 0:
            completed -= 1
            continue
        kept.append(line)
    return kept


def start_up_file():
    """The kit's ngspice start-up file, after checking that ngspice and the kit are there."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on the PATH")
    if "PDK_ROOT" not in os.environ:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / START_UP
    if not path.is_file():
        raise NgspiceError(f"the kit's ngspice start-up file is missing: {path}")
    return path


def prepare(folder):
    """Write the start-up file with one thread into a run folder; return the run environment."""
    text = start_up_file().read_text() + f"\n{ONE_THREAD}\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Replace the file in one step, since decks of one folder may run side by
    # side and none of them may read a half-written start-up file
    target = folder / ".spiceinit"
    if not target.is_file() or target.read_text() != text:
        with tempfile.NamedTemporaryFile("w", dir=folder, prefix=".spiceinit.", delete=False) as handle:
            handle.write(text)
        os.replace(handle.name, target)

    return dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


def errors(log):
    """The lines of an ngspice log that report a failure."""
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def run_deck(deck, environment=None):
    """Run a deck file in its own folder and keep its log; prepare the folder unless given its environment."""
    deck = Path(deck)
    if environment is None:
        environment = prepare(deck.parent)
    print(f"running ngspice on {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    return Result(deck, done.returncode, log, errors(log))


def run(text, folder, name="run.sp"):
    """Write a deck into a run folder and run it there."""
    environment = prepare(folder)
    deck = Path(folder) / name
    deck.write_text(text)
    return run_deck(deck, environment)


def figure_lines(text, names):
    """(name, value) of every 'name = number' line, in order; names None takes every such line."""
    found = []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or (names is not None and match[1] not in names):
            continue
        words = match[2].split()
        if len(words) != 1 or not NUMBER.match(words[0]) or not math.isfinite(float(words[0])):
            raise FigureError(f"garbled figure line: {line.strip()!r}")
        found.append((match[1], float(words[0])))
    return found


def figures(text, names=None):
    """The figures printed as 'name = number', each once, as {name: value}.

    Without names every such line counts. With names only those count, and
    each must be printed. A line that holds no single finite number fails,
    and so does a figure printed twice.
    """
    found = {}
    for name, value in figure_lines(text, None if names is None else set(names)):
        if name in found:
            raise FigureError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names or [] if name not in found]
    if missing:
        raise FigureError(f"figures not printed: {', '.join(missing)}")
    return found


def figure_lists(text, names):
    """The figures printed as 'name = number', in order, as {name: [values]}.

    names lists each figure as many times as the run must print it. A line
    that holds no single finite number fails, and so does a figure printed
    more or fewer times than listed.
    """
    wanted = {name: names.count(name) for name in names}
    found = {name: [] for name in wanted}
    for name, value in figure_lines(text, wanted):
        found[name].append(value)
    for name, count in wanted.items():
        if len(found[name]) != count:
            raise FigureError(f"{name} printed {len(found[name])} times, expected {count}")
    return found


def deck_body(path):
    """The lines of a deck file without its title line and its one .end."""
    lines = Path(path).read_text().splitlines()[1:]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise NgspiceError(f"{path} has {len(ends)} .end lines, expected 1")
    return lines[:ends[0]]


def write_deck(folder, name, header, netlists, body):
    """Write a deck of header lines, .include lines for the netlists and a body; return its path.

    A netlist that does not exist is an error, since a deck without its
    cells would fail later with a less helpful message.
    """
    lines = list(header)
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise NgspiceError(f"the netlist {netlist} is missing; run make build")
        lines.append(f'.include "{netlist}"')
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines + list(body) + [".end"]) + "\n")
    return deck
