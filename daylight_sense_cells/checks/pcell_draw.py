"""Reference drawings of the kit's MOS PCells.

KLayout runs this script for the PCell comparison:

    klayout -zz -r pcell_draw.py -rd request_file=REQUESTS.json

with KLAYOUT_PATH set to the kit's KLayout folder, so that the SG13_dev
library is registered. REQUESTS.json lists one entry per reference layout
with the keys gds, top, pcell, w, l and ng, the last three as the PCell's
own strings ('2u', '0.45u', '2').

Each layout gets the PCell as a flat top cell. The PCell draws pin shapes
for S and D on Metal1 but no text, so the script labels them. The pin at
the lower x is the source, as the PCell code starts the row with the source
diffusion and draws the drain after the first gate.
"""

import json
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)


def draw(request):
    """Draw one PCell into a GDS of its own."""
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    parameters = {"w": request["w"], "l": request["l"], "ng": request["ng"]}
    variant = layout.create_cell(request["pcell"], LIBRARY, parameters)
    if variant is None:
        raise RuntimeError(f"library {LIBRARY} has no PCell {request['pcell']}")

    # Flatten the variant into the top cell
    top = layout.create_cell(request["top"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

    # Label the two diffusion pins
    pins = sorted(top.shapes(layout.layer(*METAL1_PIN)).each(), key=lambda shape: shape.bbox().left)
    if len(pins) != 2:
        raise RuntimeError(f"{request['top']}: expected the S and D pins on Metal1, found {len(pins)} pin shapes")
    text_layer = layout.layer(*METAL1_TEXT)
    for name, pin in zip(("S", "D"), pins):
        top.shapes(text_layer).insert(pya.Text(name, pya.Trans(pin.bbox().center())))

    layout.write(request["gds"])
    print(f"drew {request['pcell']} w={request['w']} l={request['l']} ng={request['ng']} -> {request['gds']}")


def main():
    if pya.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise RuntimeError(f"no {LIBRARY} library for technology {TECHNOLOGY}; is KLAYOUT_PATH set to the kit?")
    with open(request_file) as handle:   # noqa: F821, set by klayout -rd
        requests = json.load(handle)
    for request in requests:
        draw(request)
    print(f"{len(requests)} PCells drawn")


try:
    main()
except Exception as problem:   # a failing script must give klayout a non-zero exit code
    print(f"pcell_draw: {problem}", file=sys.stderr)
    sys.exit(1)
