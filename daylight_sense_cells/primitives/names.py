"""Cell names of the primitives."""

from collections import namedtuple

from daylight_sense_cells.tech import snap

PREFIX = "dsc"

# Device type of a typed primitive, by the letter that leads its word
TYPES = {"n": "nmos", "p": "pmos"}

# Kinds of field
SIZE = "size"
COUNT = "count"
FLAG = "flag"

Field = namedtuple("Field", "letter parameter kind")
Pattern = namedtuple("Pattern", "word typed fields")
Decoded = namedtuple("Decoded", "primitive parameters")

WIDTH = Field("w", "w", SIZE)
LENGTH = Field("l", "l", SIZE)

# Name of each primitive module: its word, whether a type letter leads the
# word, and its fields in the order they are written
PATTERNS = {
    "mos": Pattern("mos", True, (WIDTH, LENGTH, Field("f", "fingers", COUNT), Field("ring", "ring", FLAG))),
    "pair": Pattern("pair", True, (WIDTH, LENGTH, Field("a", "units_a", COUNT), Field("b", "units_b", COUNT),
                                   Field("d", "dummies", COUNT))),
    "mirror": Pattern("mirror", True, (WIDTH, LENGTH, Field("r", "units_ref", COUNT), Field("o", "units_out", COUNT),
                                       Field("d", "dummies", COUNT))),
    "sense_array": Pattern("sense", False, (Field("n", "stages", COUNT), WIDTH, LENGTH)),
    "rhigh": Pattern("rhigh", False, (WIDTH, Field("l", "length", SIZE), Field("b", "bends", COUNT))),
    "cmim": Pattern("cmim", False, (WIDTH, LENGTH, Field("r", "rows", COUNT), Field("c", "columns", COUNT))),
}


def size_text(value):
    """A length in microns as a name writes it: 0.45 -> 0u45."""
    whole, part = f"{snap(value):.3f}".split(".")
    part = part.rstrip("0") or "0"
    return f"{whole}u{part}"


def size_value(text):
    """The inverse of size_text: 0u45 -> 0.45."""
    whole, part = text.split("u")
    return float(f"{whole}.{part}")


def value_text(field, value):
    """One field's value as the name writes it; raises ValueError for a value no name can carry."""
    if field.kind == SIZE:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"{field.parameter} must be a length of 0 um or more, not {value!r}")
        return size_text(value)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{field.parameter} must be a whole number of 0 or more, not {value!r}")
    return str(value)


def read_value(kind, text):
    """One field's value from its text after the letter, or None for text that is no value."""
    if kind == COUNT:
        return int(text) if text.isascii() and text.isdigit() else None
    parts = text.split("u")
    if len(parts) != 2 or not all(part.isascii() and part.isdigit() for part in parts):
        return None
    return size_value(text)


def encode(primitive, /, **parameters):
    """The cell name of a primitive's parameters; a flag left out is off."""
    pattern = PATTERNS.get(primitive)
    if pattern is None:
        raise ValueError(f"no primitive {primitive!r} has a name pattern")

    # Check the parameters against the pattern
    wanted = {field.parameter for field in pattern.fields} | ({"kind"} if pattern.typed else set())
    flags = {field.parameter for field in pattern.fields if field.kind == FLAG}
    missing = sorted(wanted - flags - set(parameters))
    unknown = sorted(set(parameters) - wanted)
    if missing or unknown:
        raise ValueError(f"{primitive} names need {', '.join(sorted(wanted))}; "
                         f"missing {missing or 'none'}, unknown {unknown or 'none'}")

    # Write the word, then each field in order
    word = pattern.word
    if pattern.typed:
        letters = {kind: letter for letter, kind in TYPES.items()}
        if parameters["kind"] not in letters:
            raise ValueError(f"kind must be one of {', '.join(letters)}, not {parameters['kind']!r}")
        word = letters[parameters["kind"]] + word
    words = [PREFIX, word]
    for field in pattern.fields:
        if field.kind == FLAG:
            if parameters.get(field.parameter, False):
                words.append(field.letter)
            continue
        words.append(field.letter + value_text(field, parameters[field.parameter]))
    return "_".join(words)


def read_word(word):
    """The primitive and its parameters so far of a name's word, or None."""
    for primitive, pattern in PATTERNS.items():
        if not pattern.typed and word == pattern.word:
            return primitive, {}
        if pattern.typed and word[:1] in TYPES and word[1:] == pattern.word:
            return primitive, {"kind": TYPES[word[0]]}
    return None


def decode(name):
    """The primitive and parameters of a cell name, or None for a name that no primitive writes.

    A name is refused when its prefix or word is unknown, a field is missing,
    garbled, out of order or extra, or it spells a value otherwise than
    encode does (w1u50 for w1u5), so one cell has one name.
    """
    words = name.split("_")
    if len(words) < 2 or words[0] != PREFIX:
        return None
    found = read_word(words[1])
    if found is None:
        return None
    primitive, parameters = found

    # Read the fields in the pattern's order
    rest = words[2:]
    for field in PATTERNS[primitive].fields:
        if field.kind == FLAG:
            parameters[field.parameter] = bool(rest) and rest[0] == field.letter
            rest = rest[1:] if parameters[field.parameter] else rest
            continue
        if not rest or not rest[0].startswith(field.letter):
            return None
        value = read_value(field.kind, rest[0][len(field.letter):])
        if value is None:
            return None
        parameters[field.parameter] = value
        rest = rest[1:]
    if rest or encode(primitive, **parameters) != name:
        return None
    return Decoded(primitive, parameters)


def parameters_of(name, primitive):
    """The parameters of a cell name of one primitive, or None for any other name."""
    decoded = decode(name)
    if decoded is None or decoded.primitive != primitive:
        return None
    return decoded.parameters
