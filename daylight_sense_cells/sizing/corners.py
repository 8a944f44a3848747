"""Corners of the sensor's sign-off."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SENSOR_LIMITS = ROOT / "signoff" / "sensor.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

# Supplies of the benches' at tables
SUPPLIES = (2.0, 3.3)


class CornerError(Exception):
    """A limits file whose corners cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def condition(self):
        """(process, temperature), the key of the device tables."""
        return self.process, self.temperature


def read_corners(path=SENSOR_LIMITS):
    """Every [[corner]] of a limits file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path.name} is no TOML file: {error}") from error
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path.name} defines no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path.name}: corner {entry.get('name', '?')} lacks name, process, vdd or temp") from error
        if corner.process not in PROCESSES or corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
            raise CornerError(f"{path.name}: corner {corner.name} names an unknown process or passive corner")
        corners.append(corner)
    return corners


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner named {name!r}")
