import os
import re
from pathlib import Path

import numpy as np

# A probe inside an extracted top, such as v(xdut.xcmp.x1.n1), is written under its flat
# name v(xdut.xcmp_x1_n1), because the top's extraction is one cell
INNER_PATH = re.compile(r"\b(x\w+)\.((?:x\w+\.)+\w+)")


def flat_probe(name):
    return INNER_PATH.sub(lambda match: f"{match[1]}.{match[2].replace('.', '_')}", name)


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.scale = names[0]
        self.names = list(names[1:])
        self.time = data[:, 0]
        self._columns = {name: data[:, index + 1] for index, name in enumerate(self.names)}

    def column(self, name):
        if name in self._columns:
            return self._columns[name]

        # Accept "out" or "V(OUT)" for ngspice's "v(out)", and an inner probe's flat name
        wanted = {name.lower(), f"v({name.lower()})", flat_probe(name.lower())}
        matches = [column for column in self.names if column.lower() in wanted]
        if len(matches) == 1:
            return self._columns[matches[0]]

        fault = "is ambiguous" if matches else "is missing"
        raise WaveformError(f"{self.path}: column {name!r} {fault} (columns: {', '.join(self.names)})")

    def __getitem__(self, name):
        return self.column(name)


def read_waveform(path, columns=()):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # HEADER
    _, names = lines[0]
    if _all_numbers(names):
        raise WaveformError(f"{path}: first line holds numbers, not column names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise WaveformError(f"{path}: header names no signal after the time scale")
    for index, name in enumerate(names):
        if name in names[:index]:
            raise WaveformError(f"{path}: column {name!r} appears twice (set wr_singlescale before wrdata)")

    # ROWS
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(tokens)} values where the header names {len(names)}")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        raise WaveformError(f"{path}, {_first_non_number(rows)}") from None
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise WaveformError(f"{path}, line {rows[bad[0]][0]}: value is not finite")

    # TIME SCALE
    # ngspice repeats a time point at some breakpoints, so equal times pass.
    backward = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backward.size:
        row = backward[0] + 1
        raise WaveformError(
            f"{path}, line {rows[row][0]}: {names[0]} {data[row, 0]:g} comes after {data[row - 1, 0]:g} and does not increase"
        )

    waveform = Waveform(path, names, data)
    for name in columns:
        waveform.column(name)
    return waveform


def read_appended(path, columns):
    """Rows of an appended wrdata file, a header line before each row, one array a column."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror or error})") from None
    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "frequency":
            header = tokens
            continue
        if header is None:
            raise WaveformError(f"{path}, line {number}: data before any header")
        if len(tokens) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(tokens)} values where the header names {len(header)}")
        missing = [name for name in columns if name not in header]
        if missing:
            raise WaveformError(f"{path}, line {number}: column {missing[0]!r} is missing")
        try:
            rows.append([float(tokens[header.index(name)]) for name in columns])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number") from None
    return np.array(rows, dtype=float).reshape(-1, len(columns)).T


def find_file(path):
    path = Path(path)
    if path.exists():
        return path

    # Post-processing starts in the project root while the deck writes to its run folder
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute():
        candidate = Path(run_folder) / path
        if candidate.exists():
            return candidate
        raise WaveformError(f"{path}: file not found, neither here nor in SIGNOFF_DIR ({run_folder})")
    raise WaveformError(f"{path}: file not found")


def supply_from_environment():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def crossings(time, values, level):
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1])
    start, stop = values[change], values[change + 1]
    fraction = (level - start) / (stop - start)
    times = time[change] + fraction * (time[change + 1] - time[change])
    return times, above[change + 1]


def _all_numbers(tokens):
    try:
        [float(token) for token in tokens]
    except ValueError:
        return False
    return True


def _first_non_number(rows):
    for number, tokens in rows:
        for token in tokens:
            try:
                float(token)
            except ValueError:
                return f"line {number}: {token!r} is not a number"
    return "a value is not a number"
