import re

from poplin.kit import asap7
from poplin.liberty import Group, read_header

# Simple attributes taken from the shipped header, in this order.
SCALARS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "default_fanout_load", "default_max_transition", "default_output_pin_cap",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
    "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage",
)
COMPLEX = ("capacitive_load_unit", "voltage_map")
GROUPS = ("operating_conditions",)
AFTER = ("default_operating_conditions",)

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


class HeaderError(ValueError):
    pass


def shipped_header(family, flavour, corner):
    return read_header(asap7.shipped_library(family, flavour, corner))


def _required(header, name):
    value = header.value(name)
    if value is None:
        raise HeaderError(f"the shipped header has no {name}")
    return value


def thresholds(header):
    def number(name):
        return _required(header, name).number
    return {
        "input_rise": number("input_threshold_pct_rise"),
        "input_fall": number("input_threshold_pct_fall"),
        "output_rise": number("output_threshold_pct_rise"),
        "output_fall": number("output_threshold_pct_fall"),
        "lower_rise": number("slew_lower_threshold_pct_rise"),
        "upper_rise": number("slew_upper_threshold_pct_rise"),
        "lower_fall": number("slew_lower_threshold_pct_fall"),
        "upper_fall": number("slew_upper_threshold_pct_fall"),
        "derate": number("slew_derate_from_library"),
    }


def time_scale(header):
    """Seconds per library time unit."""
    text = _required(header, "time_unit").text.strip().lower()
    if text not in TIME_UNITS:
        raise HeaderError(f"time_unit {text!r} is not one Poplin scales")
    return TIME_UNITS[text]


def capacitance_scale(header):
    """Farads per library capacitance unit."""
    attr = header.attr("capacitive_load_unit")
    if attr is None or len(attr.values) != 2:
        raise HeaderError("the header has no capacitive_load_unit (N, unit)")
    unit = attr.values[1].text.strip().lower()
    if unit not in CAPACITANCE_UNITS:
        raise HeaderError(f"capacitive_load_unit {unit!r} is not one Poplin scales")
    return attr.values[0].number * CAPACITANCE_UNITS[unit]


def operating_voltage(header):
    group = header.groups("operating_conditions")
    if not group:
        raise HeaderError("the header has no operating_conditions group")
    return _required(group[0], "voltage").number


def copy_items(header):
    """The items of our library header, taken from the shipped one and checked complete."""
    items = []
    for name in SCALARS:
        attr = header.attr(name)
        if attr is None:
            raise HeaderError(f"the shipped header has no {name}")
        items.append(attr)
    for name in COMPLEX:
        found = [item for item in header.items if not isinstance(item, Group) and item.name == name]
        if not found:
            raise HeaderError(f"the shipped header has no {name}")
        items.extend(found)
    for kind in GROUPS:
        found = header.groups(kind)
        if not found:
            raise HeaderError(f"the shipped header has no {kind} group")
        items.extend(found)
    for name in AFTER:
        attr = header.attr(name)
        if attr is None:
            raise HeaderError(f"the shipped header has no {name}")
        items.append(attr)
    return items


def library_name(header):
    """The shipped library's name without its release stamp (asap7sc7p5t_SIMPLE_RVT_TT)."""
    return re.sub(r"_nldm_\d+$", "", header.args[0])
