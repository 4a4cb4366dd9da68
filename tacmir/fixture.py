"""Static test fixture around the analog core"""

import os
import re

from tacmir.spice import Session, progress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UPPER_LEVELS = ("ip/slice.spice", "ip/tacmir_core.spice")
COMPARATORS = range(1, 8)
TRIM_MID = 16
IREF = 8e-6
IB = 4e-6
SLICE_LEVEL = "ip/slice.spice"


class ProbeError(RuntimeError):
    pass


def subcircuit_body(text, name):
    """Lines of a subcircuit's definition, or None where the text does not define it."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    return match.group(0) if match else None


def _nodes(body):
    nodes = set()
    for line in body.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith(("*", ".")):
            nodes.update(field.lower() for field in fields[1:] if "=" not in field)
    return nodes


def slice_form(netlist_text):
    """'extracted' where the cells' netlist holds the slice as one cell, else 'schematic'."""
    return "extracted" if subcircuit_body(netlist_text, "slice") else "schematic"


def slice_probe(netlist_text, k, path, slice_text=None):
    """Name of a node inside slice k, given by its schematic path (x, xcmp.a). An extracted
    slice is one flat cell whose labelled nets join the path with underscores."""
    if slice_form(netlist_text) == "extracted":
        name = path.replace(".", "_")
        if name.lower() not in _nodes(subcircuit_body(netlist_text, "slice")):
            raise ProbeError(f"the extracted slice has no net {name} for {path}")
        return f"x1.xs{k}.{name}"

    # Follow the path through the schematic slice and the cells' netlist
    if slice_text is None:
        with open(os.path.join(ROOT, SLICE_LEVEL)) as stream:
            slice_text = stream.read()
    body = subcircuit_body(slice_text, "slice")
    if body is None:
        raise ProbeError("no subcircuit slice in the schematic levels")
    *instances, node = path.split(".")
    for instance in instances:
        line = next((line.split() for line in body.splitlines() if line.split()[:1]
                     and line.split()[0].lower() == instance.lower()), None)
        if line is None:
            raise ProbeError(f"no instance {instance} on the path {path}")
        body = subcircuit_body(netlist_text, line[-1])
        if body is None:
            raise ProbeError(f"the netlist has no subcircuit {line[-1]} for {instance}")
    if node.lower() not in _nodes(body):
        raise ProbeError(f"no node {node} on the path {path}")
    return f"x1.xs{k}.{path}"


def netlist_text(env):
    with open(env["netlist"]) as stream:
        return stream.read()


def environment():
    """Corner settings that the sign-off tool passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("missing environment: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
    }


def core_netlist(header, netlist, vdd, extra="", top="tacmir_core", top_extra=""):
    """The core with the bench's standard sources and static logic levels."""
    def level(name, high):
        volts = vdd if high else 0
        return f"V{name} {name} 0 pwl(0 {volts} 1 {volts})"

    trims = "\n".join(level(f"trim{bit}", (TRIM_MID >> (bit % 5)) & 1) for bit in range(35))

    # Take the slice from the cells' netlist once it is drawn
    with open(netlist) as stream:
        drawn = slice_form(stream.read()) == "extracted"
    paths = [path for path in UPPER_LEVELS if not (drawn and path == SLICE_LEVEL)]
    controls = "\n".join(level(name, high) for name, high in
                         (("input_en", 0), ("tap_en", 1), ("tap0", 1), ("tap1", 0), ("tap2", 0)))
    trim_nodes = " ".join(f"trim{bit}" for bit in range(35))
    levels = "\n".join(f".include {os.path.join(ROOT, path)}" for path in paths)
    loads = "\n".join(f"Cc{k} c{k} 0 5f" for k in COMPARATORS)
    return f"""* Tacmir core, static fixture
.include {header}
.include {netlist}
{levels}

* supply and standard sources, each with its 10 Mohm shunt and pin meter
Vvdd vdd 0 {vdd}
Iin 0 iin_s 0
Istep 0 iin_s pwl(0 0 1 0)
Rin iin_s 0 10meg
Cin iin_s 0 100f
Viin iin_s iin 0
Iref iref_s 0 {IREF}
Riref iref_s 0 10meg
Ciref iref_s 0 100f
Viref iref iref_s 0
Iib 0 ib_s {IB}
Rib ib_s 0 10meg
Cib ib_s 0 100f
Vib ib_s ib 0

* logic levels, as piecewise-linear sources so that a transient can drive them too
{controls}
{trims}

* comparator outputs loaded like the logic's inputs
{loads}
{extra}
X1 iin iref ib input_en tap_en tap0 tap1 tap2 {trim_nodes} c1 c2 c3 c4 c5 c6 c7 vdd 0 {top_extra} {top}
"""


class Core:
    """Drives the core's static inputs and reads its comparators."""

    def __init__(self, session, vdd, temp):
        self.session = session
        self.vdd = vdd
        self.temp = temp
        self.operating_points = 0

    def set_supply(self, vdd, temp):
        """Move the supply and temperature; the logic levels follow the supply."""
        self.vdd = vdd
        self.temp = temp
        self.session.command(f"alter vvdd = {vdd}")
        self.session.command(f"option temp={temp}")
        for name in ("input_en", "tap_en", "tap0", "tap1", "tap2"):
            self._drive(name, self.levels[name])
        for bit in range(35):
            self._apply_trim_bit(bit)

    def set_trim(self, comparator, code):
        for index in range(5):
            bit = 5 * (comparator - 1) + index
            self.levels[f"trim{bit}"] = (code >> index) & 1
            self._apply_trim_bit(bit)

    def _apply_trim_bit(self, bit):
        self._drive(f"trim{bit}", self.levels[f"trim{bit}"])

    def set_tap(self, k):
        """Enable the tap at k units, or disable it with k = 0."""
        self._level("tap_en", k > 0)
        for index in range(3):
            self._level(f"tap{index}", (k >> index) & 1)

    def set_input(self, enabled):
        self._level("input_en", enabled)

    def _level(self, name, high):
        self.levels[name] = 1 if high else 0
        self._drive(name, self.levels[name])

    def _drive(self, name, high):
        volts = self.vdd if high else 0
        self.session.command(f"alter @v{name}[pwl] = [ 0 {volts} 1 {volts} ]")

    def schedule(self, name, changes, edge=0.5e-9):
        """Drive a logic input through a transient: changes are (time, high) pairs after
        the present level, each with the bridges' 0.5 ns edge."""
        level = self.levels[name]
        points = [0.0, self.vdd * level]
        for time, high in changes:
            points += [time, self.vdd * level, time + edge, self.vdd * high]
            level = high
        points += [1.0, self.vdd * level]
        self.session.command(f"alter @v{name}[pwl] = [ " + " ".join(f"{p:.10g}" for p in points) + " ]")

    def restore(self, name):
        self._drive(name, self.levels[name])

    def step_input(self, points):
        """Add a piecewise-linear current to the column on top of its dc value."""
        flat = " ".join(f"{p:.10g}" for point in points for p in point)
        self.session.command(f"alter @istep[pwl] = [ {flat} ]")

    def transient(self, step, stop, vectors):
        self.session.command(f"tran {step!r} {stop!r} 0 {step!r}")
        return {name: self.session.vector(name) for name in ["time"] + list(vectors)}

    def set_iin(self, amps):
        self.session.command(f"alter iin = {amps!r}")

    def op(self):
        self.session.op()
        self.operating_points += 1

    def comparator_high(self, k):
        return self.session.value(f"v(c{k})") > self.vdd / 2

    def pin_current(self):
        """Current entering the IIN pin."""
        return self.session.value("i(viin)")

    def lsb(self):
        """Current leaving the IREF pin, over 8."""
        return self.session.value("i(viref)") / 8


def open_core(env, log_name, extra="", top="tacmir_core", top_extra="", gmin_first=False):
    """The core fixture in a new session. Its operating points start with plain Newton from
    zero, which converged in 42 iterations at tt where gmin stepping took about 110, and
    ngspice falls back on gmin stepping where it fails; gmin_first skips that first try."""
    session = Session(os.path.join(env["folder"], log_name))
    session.load(core_netlist(env["header"], env["netlist"], env["vdd"], extra, top, top_extra))
    if gmin_first:
        session.command("option noopiter")
    core = Core(session, env["vdd"], env["temp"])
    core.levels = {"input_en": 0, "tap_en": 1, "tap0": 1, "tap1": 0, "tap2": 0}
    core.levels.update({f"trim{bit}": (TRIM_MID >> (bit % 5)) & 1 for bit in range(35)})
    progress(f"loaded the core at {env['corner']}, {env['vdd']} V, {env['temp']} C")
    return core
