from poplin.spice.deck import FF, PS, SERIES_C_FF


class MeasureError(ValueError):
    pass


def capacitance_ff(charge, swing_share, vdd, edge):
    """Charge delivered by the input source over a window, as capacitance in fF. ngspice counts
    source current positive into the + node, so a rising edge gives a negative charge."""
    if charge is None:
        raise MeasureError("charge was not measured")
    if swing_share <= 0:
        raise MeasureError(f"swing share {swing_share} is not positive")
    step = swing_share * vdd * (1 if edge == "rise" else -1)
    return -charge / step / FF


def series_capacitance_ff(ret_first, ret_last, swing_share, vdd, edge, series_ff=SERIES_C_FF):
    """Charge read as the voltage step on the series capacitor in the source's return.
    The pin takes the charge that leaves that capacitor."""
    if ret_first is None or ret_last is None:
        raise MeasureError("series capacitor voltage was not measured")
    charge = -(ret_last - ret_first) * series_ff * FF
    step = swing_share * vdd * (1 if edge == "rise" else -1)
    return charge / step / FF


def picoseconds(seconds_value):
    if seconds_value is None:
        raise MeasureError("time was not measured")
    if seconds_value < 0:
        raise MeasureError(f"negative time {seconds_value}")
    return seconds_value / PS


def worst(values_by_state):
    """The largest value and the state that gave it; ties go to the first state in sorted order."""
    if not values_by_state:
        raise MeasureError("no values to pick from")
    best_key = None
    for key in sorted(values_by_state):
        if best_key is None or values_by_state[key] > values_by_state[best_key]:
            best_key = key
    return values_by_state[best_key], best_key
