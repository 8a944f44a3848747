"""Reference drawings of the kit's PCells."""

import json
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# Side of the pin square under a corner label, in database units
CORNER_PIN = 100


def place_labels(layout, top, request):
    """Put the requested labels on their shapes, from the left and then from the bottom.

    The PCells draw no text. Each label [text, [layer, datatype], place]
    goes on the layer's text datatype, at the centre of its shape or at its
    lower left corner. Magic makes a port only of text over a pin shape, so a
    corner label also gets a small square on the pin datatype. The nmosHV
    and pmosHV PCells start the row with the source diffusion, so their left
    Metal1 pin is the source.
    """
    layers = {}
    for name, layer, place in request["labels"]:
        layers.setdefault(tuple(layer), []).append((name, place))
    for (layer, datatype), labels in layers.items():
        shapes = sorted(top.shapes(layout.layer(layer, datatype)).each(),
                        key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
        if len(shapes) != len(labels):
            names = " and ".join(name for name, _ in labels)
            raise RuntimeError(f"{request['top']}: expected the {names} pins on {layer}/{datatype}, "
                               f"found {len(shapes)} shapes")
        text_layer = layout.layer(layer, TEXT_DATATYPE)
        for (name, place), shape in zip(labels, shapes):
            box = shape.bbox()
            if place == "corner":
                box = pya.Box(box.left, box.bottom, box.left + CORNER_PIN, box.bottom + CORNER_PIN)
                top.shapes(layout.layer(layer, PIN_DATATYPE)).insert(box)
            top.shapes(text_layer).insert(pya.Text(name, pya.Trans(box.center())))


def draw(request):
    """Draw one PCell into a GDS of its own."""
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    parameters = request["parameters"]
    variant = layout.create_cell(request["pcell"], LIBRARY, parameters)
    if variant is None:
        raise RuntimeError(f"library {LIBRARY} has no PCell {request['pcell']}")

    # Flatten the variant into the top cell
    top = layout.create_cell(request["top"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

    # Label the pins
    place_labels(layout, top, request)

    layout.write(request["gds"])
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    print(f"drew {request['pcell']} {values} -> {request['gds']}")


def main():
    """Draw every request of request_file, each PCell as the flat top cell of its own GDS.

    Run it as klayout -zz -r pcell_draw.py -rd request_file=REQUESTS.json
    with KLAYOUT_PATH on the kit's KLayout folder, so that the SG13_dev
    library is registered. Each request has the keys gds, top, pcell,
    parameters and labels. The parameters are the PCell's own strings, such
    as {"w": "2u", "l": "0.45u", "ng": "2"} for nmosHV.
    """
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
