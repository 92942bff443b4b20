import math

from poplin.spice.deck import FF, PS, measures

# The study bound: two runs of one deck agree when every delay and slew differs by no more than
# 0.2 % or 0.1 ps, and every charge by no more than 0.2 % or 0.001 fF, whichever is larger.
RELATIVE_BOUND = 0.002
TIME_BOUND_PS = 0.1
CHARGE_BOUND_FF = 0.001

def bound(reference, unit_bound):
    return max(RELATIVE_BOUND * abs(reference), unit_bound)


def within(value, reference, unit_bound):
    """True when both are measured and differ by no more than the bound."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (value, reference)):
        return False
    return abs(value - reference) <= bound(reference, unit_bound)


def moves(spec, recipe_points, reference_points, shares=None, vdd=None):
    """Per measure and point (move in ps or fF, move in % of the reference, bound, passed)."""
    kind = spec["kind"]
    found = []
    for index in sorted(reference_points, key=int):
        for name in measures(spec):
            mine = (recipe_points.get(index) or {}).get(name)
            base = (reference_points.get(index) or {}).get(name)
            if kind == "timing":
                scale, unit_bound = PS, TIME_BOUND_PS
            else:
                scale, unit_bound = shares[name] * vdd * FF, CHARGE_BOUND_FF
            if mine is None or base is None:
                found.append((index, name, None, None, None, False))
                continue
            mine, base = mine / scale, base / scale
            found.append((index, name, mine - base, 100.0 * (mine - base) / abs(base) if base else None,
                          bound(base, unit_bound), within(mine, base, unit_bound)))
    return found


def first_and_last(spec):
    return dict(spec, points=[spec["points"][0], spec["points"][-1]])
