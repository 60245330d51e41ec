"""ngspice wrdata reader"""

import os
import warnings

import numpy as np

from .errors import MeasurementError


def _load_table(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")

    # Disable comment handling, so that a stray '#' is reported like any other garbled field.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            table = np.loadtxt(path, dtype=float, comments=None, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
    if table.size == 0:
        raise MeasurementError(f"{path}: file holds no data")
    if not np.all(np.isfinite(table)):
        rows = sorted(set(np.nonzero(~np.isfinite(table))[0] + 1))
        raise MeasurementError(f"{path}: NaN or infinite value on data row {rows[0]}")
    return table


def _check_names(names):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasurementError(f"vector names repeat: {names}")
    if "x" in names:
        raise MeasurementError("a vector may not be named 'x', which is the scale key")
    return names


def _split(path, names, width):
    table = _load_table(path)
    count = len(names)
    columns = table.shape[1]
    single = 1 + width * count
    separate = (1 + width) * count

    # Pick the layout from the column count
    if columns == separate:
        scales = [table[:, k * (1 + width)] for k in range(count)]
        blocks = [table[:, k * (1 + width) + 1 : (k + 1) * (1 + width)] for k in range(count)]
    elif columns == single:
        scales = [table[:, 0]]
        blocks = [table[:, 1 + k * width : 1 + (k + 1) * width] for k in range(count)]
    else:
        raise MeasurementError(
            f"{path}: {columns} columns fit neither {separate} (scale before each vector) "
            f"nor {single} (wr_singlescale) for {count} vector(s) {names}"
        )

    # Check that every repeated scale column matches the first
    scale = scales[0]
    for name, other in zip(names, scales):
        if not np.array_equal(other, scale):
            raise MeasurementError(f"{path}: scale column of {name} differs from the first")

    # Check the scale runs one way only
    steps = np.diff(scale)
    if scale.size > 1 and not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError(f"{path}: scale is not strictly monotonic")
    return scale, dict(zip(names, blocks))


def read_wrdata(path, names):
    names = _check_names(names)
    scale, blocks = _split(path, names, 1)
    data = {"x": scale}
    for name in names:
        data[name] = blocks[name][:, 0].copy()
    return data


def read_wrdata_complex(path, names):
    names = _check_names(names)
    scale, blocks = _split(path, names, 2)
    data = {"x": scale}
    for name in names:
        data[name] = blocks[name][:, 0] + 1j * blocks[name][:, 1]
    return data
