"""Simulator records."""

import math
import re

import numpy as np


class RecordError(ValueError):
    """A simulator record that cannot be read, named by file and line."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


_UNITS_PER_SECOND = {"s": 1.0, "ms": 1e3, "us": 1e6, "ns": 1e9, "ps": 1e12, "fs": 1e15}
_TIMESCALE = re.compile(r"^(1|10|100)\s*(s|ms|us|ns|ps|fs)$")
_SKIPPED_SECTIONS = {"$comment", "$date", "$version"}
_DUMP_SECTIONS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff"}
_KEYWORDS = _SKIPPED_SECTIONS | _DUMP_SECTIONS | {
    "$timescale",
    "$scope",
    "$upscope",
    "$var",
    "$enddefinitions",
}
_SCALAR_VALUES = {"0": 0, "1": 1, "x": None, "X": None, "z": None, "Z": None}


def read_wrdata(path, columns, scale="time"):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Columns are taken by position and renamed to `columns`, whose first name
    is the scale: time, or the swept source of a DC sweep (i-sweep, v-sweep),
    which must rise too. Returns a dict of float arrays.
    """
    columns = list(columns)
    if len(columns) < 2:
        raise ValueError(f"read_wrdata needs the {scale} column and at least one more")
    if len(set(columns)) != len(columns):
        raise ValueError(f"read_wrdata column names repeat: {columns}")
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise RecordError(path, 0, "file not found") from None
    except UnicodeDecodeError:
        raise RecordError(path, 0, "not a text file") from None

    # Find the header
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise RecordError(path, 0, "empty file")
    header_line, header = numbered[0]
    if _is_number(header[0]):
        raise RecordError(path, header_line, "no header of vector names (wr_vecnames not set)")
    if header[0].lower() != scale:
        raise RecordError(path, header_line, f"first column is {header[0]!r}, not {scale}")
    if len(header) != len(columns):
        raise RecordError(
            path, header_line, f"{len(header)} columns in the header, expected {len(columns)}: {columns}"
        )

    # Parse the rows
    body = numbered[1:]
    for number, fields in body:
        if len(fields) != len(columns):
            raise RecordError(path, number, f"{len(fields)} fields, expected {len(columns)}")
    if len(body) < 2:
        raise RecordError(path, 0, f"{len(body)} data rows, at least 2 needed")
    try:
        table = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        table = _parse_rows(path, body)
    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, position = bad[0]
        field = body[row][1][position]
        raise RecordError(path, body[row][0], f"field {position + 1} is not finite: {field!r}")

    # Check the scale's order
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        back = int(np.argmax(steps < 0)) + 1
        raise RecordError(path, body[back][0], f"{scale} goes backwards")
    return {name: table[:, position].copy() for position, name in enumerate(columns)}


def _parse_rows(path, body):
    # Convert field by field only to name the field that numpy refused
    rows = []
    for number, fields in body:
        row = []
        for position, field in enumerate(fields):
            try:
                row.append(float(field))
            except ValueError:
                raise RecordError(path, number, f"field {position + 1} is not a number: {field!r}") from None
        rows.append(row)
    return np.array(rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_vcd(path):
    """Read a value change dump of digital nodes as ngspice's eprvcd writes it.

    Returns {name: [(time_s, value), ...]}, value 0 or 1 for a scalar, an
    integer for a vector and None for x or z. A name inside $scope sections
    is prefixed with the scope names joined by dots.
    """
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise RecordError(path, 0, "file not found") from None
    except UnicodeDecodeError:
        raise RecordError(path, 0, "not a text file") from None
    tokens = [(number + 1, token) for number, line in enumerate(text.splitlines()) for token in line.split()]
    if not tokens:
        raise RecordError(path, 0, "empty file")
    reader = _VcdReader(path, tokens)
    return reader.read()


class _VcdReader:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.position = 0
        self.scopes = []
        self.names_by_id = {}
        self.changes = {}
        self.timescale = None
        self.time = 0

    def fail(self, line, message):
        raise RecordError(self.path, line, message)

    def next_token(self, wanted):
        if self.position >= len(self.tokens):
            last_line = self.tokens[-1][0]
            self.fail(last_line, f"file ends inside {wanted}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def section_body(self, keyword, line):
        body = []
        while True:
            number, token = self.next_token(keyword)
            if token == "$end":
                return body
            # Test whole keywords only, since an id such as $ is legal
            if token in _KEYWORDS:
                self.fail(number, f"{token} inside {keyword} opened on line {line}")
            body.append(token)

    def read(self):
        self.read_definitions()
        self.read_changes()
        return self.changes

    def read_definitions(self):
        while True:
            if self.position >= len(self.tokens):
                self.fail(self.tokens[-1][0], "no $enddefinitions")
            line, token = self.next_token("the definitions")
            if token in _SKIPPED_SECTIONS:
                self.section_body(token, line)
            elif token == "$timescale":
                self.read_timescale(line)
            elif token == "$scope":
                body = self.section_body(token, line)
                if len(body) != 2:
                    self.fail(line, "$scope needs a type and a name")
                self.scopes.append(body[1])
            elif token == "$upscope":
                if self.section_body(token, line) or not self.scopes:
                    self.fail(line, "$upscope without an open $scope")
                self.scopes.pop()
            elif token == "$var":
                self.read_var(line)
            elif token == "$enddefinitions":
                self.section_body(token, line)
                break
            else:
                self.fail(line, f"unexpected {token!r} in the definitions")

        # Check the definitions
        if self.timescale is None:
            self.fail(line, "no $timescale before $enddefinitions")
        if not self.names_by_id:
            self.fail(line, "no $var before $enddefinitions")

    def read_timescale(self, line):
        text = " ".join(self.section_body("$timescale", line))
        match = _TIMESCALE.match(text)
        if not match:
            self.fail(line, f"unreadable $timescale {text!r}")
        self.timescale = (int(match.group(1)), _UNITS_PER_SECOND[match.group(2)])

    def read_var(self, line):
        body = self.section_body("$var", line)
        if len(body) not in (4, 5):
            self.fail(line, "$var needs a type, a size, an id and a name")
        _, size, identifier, reference = body[:4]
        if not size.isdigit() or int(size) < 1:
            self.fail(line, f"bad $var size {size!r}")

        # Keep a single-bit select in the name and drop a vector range
        if len(body) == 5:
            select = body[4]
            if not re.fullmatch(r"\[\d+(:\d+)?\]", select):
                self.fail(line, f"bad bit select {select!r}")
            if ":" not in select:
                reference += select
        name = ".".join(self.scopes + [reference])
        if name in self.changes:
            self.fail(line, f"signal {name!r} declared twice")
        self.changes[name] = []
        self.names_by_id.setdefault(identifier, []).append(name)

    def read_changes(self):
        dump_open = None
        while self.position < len(self.tokens):
            line, token = self.next_token("the value changes")
            if token.startswith("#"):
                self.set_time(line, token)
            elif token in _DUMP_SECTIONS:
                if dump_open:
                    self.fail(line, f"{token} inside {dump_open}")
                dump_open = token
            elif token == "$end":
                if not dump_open:
                    self.fail(line, "$end without an open section")
                dump_open = None
            elif token == "$comment":
                self.section_body(token, line)
            elif token[0] in "bB":
                self.record_vector(line, token)
            elif token[0] in _SCALAR_VALUES:
                self.record(line, token[1:], _SCALAR_VALUES[token[0]])
            else:
                self.fail(line, f"unparsed value change {token!r}")
        if dump_open:
            self.fail(self.tokens[-1][0], f"{dump_open} never closed")

    def set_time(self, line, token):
        digits = token[1:]
        if not digits.isdigit():
            self.fail(line, f"bad time {token!r}")
        time = int(digits)
        if time < self.time:
            self.fail(line, f"time {time} goes back from {self.time}")
        self.time = time

    def record_vector(self, line, token):
        bits = token[1:].lower()
        if not bits or not re.fullmatch(r"[01xz]+", bits):
            self.fail(line, f"bad vector value {token!r}")
        _, identifier = self.next_token("a vector value change")
        value = None if re.search(r"[xz]", bits) else int(bits, 2)
        self.record(line, identifier, value)

    def record(self, line, identifier, value):
        if identifier not in self.names_by_id:
            self.fail(line, f"value change for undeclared id {identifier!r}")
        # Divide by units per second, since multiplying by 1e-15 misrounds times like 1.328e-09
        multiplier, units_per_second = self.timescale
        time_s = self.time * multiplier / units_per_second
        for name in self.names_by_id[identifier]:
            self.changes[name].append((time_s, value))


def find_signal(signals, name):
    """Changes of the signal whose name, or last dotted part of it, is `name`."""
    if name in signals:
        return signals[name]
    matches = [key for key in signals if key.rsplit(".", 1)[-1] == name]
    if not matches:
        raise KeyError(f"signal {name!r} not in the record")
    if len(matches) > 1:
        raise KeyError(f"signal {name!r} is ambiguous: {sorted(matches)}")
    return signals[matches[0]]


def _scalar_edges(changes, before, after):
    # Skip x and z, which ngspice shows while a bridged node crosses between levels
    edges = []
    known = None
    for time, value in changes:
        if value not in (0, 1, None):
            raise ValueError(f"edge search on a vector value {value!r}")
        if value is None:
            continue
        if value == after and known == before:
            edges.append(time)
        known = value
    return np.array(edges, dtype=float)


def rising_edges(changes):
    """Times where a scalar reaches 1 from a last known 0, passing over x and z."""
    return _scalar_edges(changes, 0, 1)


def falling_edges(changes):
    """Times where a scalar reaches 0 from a last known 1, passing over x and z."""
    return _scalar_edges(changes, 1, 0)


def value_at(changes, time):
    """Value just after the last change at or before `time`; None before the first change."""
    value = None
    for change_time, change_value in changes:
        if change_time > time:
            break
        value = change_value
    return value


def _check_time(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of one length")
    if len(time) < 2:
        raise ValueError("at least two points are needed")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    return time, values


def interpolate(time, values, at):
    """Linear interpolation of an analog column at the times `at`, all inside the record."""
    time, values = _check_time(time, values)
    at = np.asarray(at, dtype=float)
    outside = (at < time[0]) | (at > time[-1])
    if np.any(outside):
        first = float(np.atleast_1d(at)[np.atleast_1d(outside)][0])
        raise ValueError(f"time {first:.6e} s is outside the record {time[0]:.6e} to {time[-1]:.6e} s")
    return np.interp(at, time, values)


def time_average(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear column over [start, stop]."""
    time, values = _check_time(time, values)
    if not stop > start:
        raise ValueError(f"empty averaging window {start:.6e} to {stop:.6e} s")

    # Clip the record to the window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate((interpolate(time, values, [start]), values[inside], interpolate(time, values, [stop])))

    # Integrate by trapezoids
    area = np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))
