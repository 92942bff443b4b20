import re

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    """A SPICE number with its scale suffix (1e-05, 10u, 2.5meg); ValueError otherwise."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
