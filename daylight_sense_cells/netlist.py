"""SPICE netlists of the generated cells."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def microns(value):
    """A length in microns as a SPICE number with the u suffix."""
    return f"{round(value, 4):g}u"


def pins(device):
    """A device's pins in the model's order: d g s b for a MOS, else its own list."""
    if "pins" in device:
        return device["pins"]
    return [device["d"], device["g"], device["s"], device["b"]]


def parameters(device):
    """A device's instance parameters as SPICE text.

    A MOS gives w, l and ng; any other device lists its own in "parameters",
    lengths in microns under the keys w, l and ps, plain numbers elsewhere.
    """
    if "parameters" not in device:
        return f"w={microns(device['w'])} l={microns(device['l'])} ng={device['ng']}"
    words = []
    for key, value in device["parameters"].items():
        words.append(f"{key}={microns(value) if key in ('w', 'l', 'ps') else value}")
    return " ".join(words)


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["um"] = microns
    env.filters["pins"] = pins
    env.filters["parameters"] = parameters
    return env


def subckt(name, ports, devices):
    """The subcircuit text of one cell."""
    return environment().get_template("subckt.sp.j2").render(name=name, ports=ports, devices=devices) + "\n"
