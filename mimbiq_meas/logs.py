"""Figures read back from bench output"""

import re

from .errors import MeasurementError

# 'name = value' as the benches and ngspice's echo print them
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# 'code  8: 2.0149 MHz' as the trim search prints each code's centre
TRIM_LINE = re.compile(r"^\s*code\s+(\d+): ([0-9.]+) MHz\s*$")


def read_figures(text, source):
    """Every 'name = number' line; a line of that shape whose value is no number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{source}: unreadable figure line '{line.strip()}'") from None
    return figures


def read_trim_centres(text):
    """The centre in MHz of each code the trim search printed."""
    centres = {}
    for line in text.splitlines():
        match = TRIM_LINE.match(line)
        if match:
            centres[int(match.group(1))] = float(match.group(2))
    return centres
