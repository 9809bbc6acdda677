import math
import re

SOURCES = ("model", "schematic", "extracted")

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def _check(name, value, source):
    if source not in SOURCES:
        raise ValueError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    if not _NAME.fullmatch(name):
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not a figure")
    return value


def line(name, value, source, digits=2):
    value = _check(name, value, source)
    return f"{name} = {value:.{digits}f} {source}"


def parse(text):
    fields = text.split()
    if len(fields) != 4 or fields[1] != "=":
        raise ValueError(f"not a figure line: {text!r}")
    name, _, value, source = fields
    return name, _check(name, value, source), source


def lowest_swing(swings):
    swings = [float(swing) for swing in swings]
    if not swings or any(math.isnan(swing) for swing in swings):
        raise ValueError("no swing, or a NaN swing")
    return min(swings)
