"""Independent-sample sequence"""

import re
import sys

CODES = range(8)
LOW_END = -0.5
HIGH_END = 8.5
CENTRES = [code + 0.5 for code in CODES]
RANGE_END_TARGETS = (0.5, 1.5, 6.5, 7.5)
PERIOD = 40e-9
EDGE = 1e-9
LSB = 1e-6

# Levels that lead into the range ends, so that every level is entered as often as it is left
INTO_LOW_END = (7.5, 6.5, 1.5, 0.5)
INTO_HIGH_END = (0.5, 1.5, 6.5)

# Time of the first step in each deck, 1 ns after a rising clock edge
DECKS = {"adc": 6801e-9, "adc300": 3921e-9}


class SequenceError(ValueError):
    pass


def code_of(level):
    """Code of a level in LSB, the range ends included."""
    return min(max(int(level // 1), 0), 7)


def required_steps():
    """Every ordered pair of code centres, and each range end into codes 0, 1, 6 and 7."""
    steps = [(start, end) for start in CENTRES for end in CENTRES if start != end]
    steps += [(end, target) for end in (LOW_END, HIGH_END) for target in RANGE_END_TARGETS]
    return steps


def levels(start=HIGH_END):
    """Levels in LSB after start, one a clock, that take every required step exactly once.
    The walk is Hierholzer's, taking the largest step first so that it reads the same every
    time."""
    steps = required_steps()
    steps += [(level, LOW_END) for level in INTO_LOW_END]
    steps += [(level, HIGH_END) for level in INTO_HIGH_END]
    remaining = {}
    for begin, end in steps:
        remaining.setdefault(begin, []).append(end)
    for begin in remaining:
        remaining[begin].sort(key=lambda end: (abs(end - begin), end))

    # Walk until stuck, then splice in the detours
    stack, path = [start], []
    while stack:
        here = stack[-1]
        if remaining.get(here):
            stack.append(remaining[here].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    if len(path) != len(steps) + 1:
        raise SequenceError(f"no single walk takes all {len(steps)} steps from {start}")
    return path[1:]


def points(first_step, start=HIGH_END):
    """Source corners (seconds, amperes) of the sequence, each level reached in 1 ns."""
    corners = []
    level = start
    for index, target in enumerate(levels(start)):
        time = first_step + index * PERIOD
        corners += [(time, level * LSB), (time + EDGE, target * LSB)]
        level = target
    return corners


def _number(value, unit):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}{unit}"


def pwl_lines(first_step, start=HIGH_END, per_line=8):
    """Continuation lines of an Iin pwl source for the sequence."""
    fields = [f"{_number(t * 1e9, 'n')} {_number(i * 1e6, 'u')}" for t, i in points(first_step, start)]
    return ["+ " + " ".join(fields[index:index + per_line]) for index in range(0, len(fields), per_line)]


_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(text):
    match = re.fullmatch(r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise SequenceError(f"unreadable pwl value {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def deck_points(text, name="Iin"):
    """Corners of a named pwl source in a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", joined, re.M | re.I)
    if not match:
        raise SequenceError(f"no pwl source {name}")
    fields = match.group(1).split()
    if len(fields) % 2:
        raise SequenceError(f"{name} has an odd number of pwl fields")
    values = [_value(field) for field in fields]
    return list(zip(values[0::2], values[1::2]))


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "adc"
    if name not in DECKS:
        print(f"sequence: unknown deck {name}; known: {', '.join(DECKS)}", file=sys.stderr)
        return 1
    print(f"sequence: {len(levels())} levels from {DECKS[name] * 1e9:.0f} ns for {name}", file=sys.stderr)
    for line in pwl_lines(DECKS[name]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
