"""Reader for ngspice wrdata files."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(path, names, scale):
    """Map each vector to its column slice, pairing the real and imaginary columns of AC data."""
    # ngspice writes a complex vector as its name twice in a row (real, then
    # imaginary part), and a real vector of the same AC run (mag(), db()) once
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns or name == scale:
            raise MeasurementError(f"{path}: vector {name!r} appears more than once in the header")
        repeat = 1
        while index + repeat < len(names) and names[index + repeat] == name:
            repeat += 1
        if repeat == 1:
            columns[name] = (index, None)
        elif repeat == 2 and scale == "frequency":
            columns[name] = (index, index + 1)
        else:
            raise MeasurementError(
                f"{path}: vector {name!r} appears {repeat} times in a row in the header"
                f" of a {scale!r} file, so its columns are ambiguous"
            )
        index += repeat
    return columns


def read_wrdata(path, required=(), min_points=3):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the names in the header, the scale
    (time or frequency) first. AC vectors come back complex. Any defect in the
    file raises MeasurementError.
    """
    if isinstance(required, str):
        required = (required,)
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read waveform file ({error})") from error

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")

    # header
    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path}: first line is blank, expected vector names")
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames before wrdata)")
    scale = names[0]
    columns = _columns(path, names, scale)
    width = len(names)

    # rows
    rows = lines[1:]
    if len(rows) < min_points:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_points} needed")
    tokens = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != width:
            if not fields:
                raise MeasurementError(f"{path}:{number}: blank line inside the data")
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns where the header has {width}"
                " (a truncated file, or an expression with spaces in its name)"
            )
        tokens.extend(fields)
    try:
        data = np.array(tokens, dtype=float).reshape(len(rows), width)
    except ValueError:
        for number, line in enumerate(rows, start=2):
            for field in line.split():
                if not _is_number(field):
                    raise MeasurementError(f"{path}:{number}: {field!r} is not a number") from None
        raise
    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasurementError(
            f"{path}:{row + 2}: {names[column]} is {rows[row].split()[column]}, not a finite number"
        )

    scale_values = data[:, 0]
    steps = np.diff(scale_values)
    if not (steps > 0).all():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}:{row + 2}: {scale} is not strictly increasing ({scale_values[row - 1]:.9g}"
            f" then {scale_values[row]:.9g})"
        )

    result = {scale: scale_values}
    for name, (real, imaginary) in columns.items():
        if imaginary is None:
            result[name] = data[:, real].copy()
        else:
            result[name] = data[:, real] + 1j * data[:, imaginary]

    missing = [name for name in required if name not in result]
    if missing:
        raise MeasurementError(
            f"{path}: missing vector(s) {', '.join(missing)}; the file has {', '.join(result)}"
        )
    return result
