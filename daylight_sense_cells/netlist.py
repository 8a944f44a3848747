"""SPICE netlists of the generated cells.

Each cell's subcircuit comes from a jinja2 template with the same device
sizes as its drawing. Devices are repeated, never multiplied with m=, since
ngspice can drop m= on a subcircuit.
"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def microns(value):
    """A length in microns as a SPICE number with the u suffix."""
    return f"{round(value, 4):g}u"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["um"] = microns
    return env


def subckt(name, ports, devices):
    """The subcircuit text of one cell."""
    return environment().get_template("subckt.sp.j2").render(name=name, ports=ports, devices=devices) + "\n"
