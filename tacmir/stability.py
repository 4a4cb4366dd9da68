"""Loop stability bench"""

import math
import re
import subprocess
import sys

from tacmir.fixture import COMPARATORS, ROOT, environment, netlist_text, open_core, slice_form
from tacmir.search import bisect
from tacmir.spice import progress
from tacmir.trim import NOMINAL_LSB

RANGE_ENDS = (-0.5, 8.5)

# Where each loop is broken: the comparator's follower at its feedback device's gate, the
# splitter at its follower's gate. The comparator's replica inverter, tied input to output,
# is a single-stage loop and is not probed. The extracted slice is flat, so its follower's
# gate is the labelled net xcmp_a.
BREAKS = {
    "schematic": [("x", "a", 1)],
    "extracted": [("x", "xcmp_a", 1)],
    "splitter": [("tap_in", "n_gate", 1)],
}
NAMES = {"a": "follower", "xcmp_a": "follower", "n_gate": "splitter"}
WINDOW = 1.6
STEPS = 7
STANDARD_COLUMN = 100e-15
WIDE_COLUMN = 300e-15


class LoopError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise LoopError(f"no subcircuit {name}")
    return match.group(0)


def _loop_device(fields, drain, gate, model):
    if len(fields) < 6 or not fields[0].upper().startswith("X") or model not in fields[5]:
        return False
    return fields[2] == gate and {fields[1], fields[3]} in ({drain, "vss"}, {drain, "vdd"})


def break_gates(body, name, breaks, model="fet"):
    """Copy a subcircuit with loops broken at device gates. Each break (drain, gate, count)
    moves the gate of the count devices between drain and a rail, gated by gate, to a new
    port brk_GATE, and brings gate out as a port where it is not one already. Drain and
    source may stand in either order, as an extraction writes them."""
    lines = body.splitlines()
    header = lines[0].split()
    if header[1] != name:
        raise LoopError(f"unexpected subcircuit {header[1]}")
    ports = header[2:]
    for drain, gate, count in breaks:
        found = 0
        for index, line in enumerate(lines):
            fields = line.split()
            if _loop_device(fields, drain, gate, model):
                fields[2] = f"brk_{gate}"
                lines[index] = " ".join(fields)
                found += 1
        if found != count:
            raise LoopError(f"{name}: expected {count} devices from {drain} gated by {gate}, found {found}")
        ports = ports + [f"brk_{gate}"] + ([] if gate in ports else [gate])
    lines[0] = " ".join([".subckt", name + "_probe"] + ports)
    lines[-1] = f".ends {name}_probe"
    return "\n".join(lines)


def loop_gates(form, target):
    """Gates at which target's loops are broken, for a slice form from slice_form."""
    if str(target) == "splitter":
        return [gate for _, gate, _ in BREAKS["splitter"]]
    return [gate for _, gate, _ in BREAKS[form]]


def probe_nodes(gates):
    return " ".join(f"brk_{gate} {gate}" for gate in gates)


def outer_nodes(gates):
    return " ".join(f"probe_brk_{gate} probe_{gate}" for gate in gates)


def probed_core(core_text, target, gates):
    """Copy of the core with the loops of target ('splitter' or a slice number) brought out
    to ports probe_brk_GATE and probe_GATE. Every other line, wire estimates included, is kept."""
    core_probe = core_text.replace(".subckt tacmir_core ", ".subckt tacmir_core_probe ", 1)
    core_probe = re.sub(r"^\.ends.*$", ".ends tacmir_core_probe", core_probe, flags=re.M)
    head, rest = core_probe.split("\n", 1)
    if str(target) == "splitter":
        # The splitter's gate line is already a port, so its return side is n_gate itself
        rest, count = re.subn(r"^(XSPL\s.*?)\bsplitter\s*$", r"\1probe_brk_n_gate splitter_probe", rest, flags=re.M)
        rest = "Vprobe_n_gate probe_n_gate n_gate 0\n" + rest
    else:
        rest, count = re.subn(rf"^(XS{target}\s.*?)\bslice\s*$", rf"\1{outer_nodes(gates)} slice_probe", rest,
                              flags=re.M)
    if count != 1:
        raise LoopError(f"no instance for {target} in the core")
    return head + " " + outer_nodes(gates) + "\n" + rest


def probed_levels(core_text, slice_text, target):
    """Schematic upper levels with the loops of target brought out: a slice copy whose
    comparator is the probe copy, and the core copy from probed_core."""
    slice_probe = slice_text.replace(".subckt slice ", ".subckt slice_probe ", 1)
    slice_probe = re.sub(r"^\.ends.*$", ".ends slice_probe", slice_probe, flags=re.M)
    head, rest = slice_probe.split("\n", 1)
    rest, count = re.subn(r"^(XCMP\s.*?)\bfvf_comparator\s*$",
                          rf"\1{probe_nodes(loop_gates('schematic', 1))} fvf_comparator_probe", rest, flags=re.M)
    if count != 1:
        raise LoopError("no comparator instance XCMP in the slice")
    slice_probe = head + " " + probe_nodes(loop_gates("schematic", 1)) + "\n" + rest
    return slice_probe, probed_core(core_text, target, loop_gates("schematic", target))


def loop_netlist(cells, target, core_text=None, slice_text=None):
    """Extra lines for the fixture: probe copies of the blocks and the injection sources.
    The upper levels default to the project's own in ip/."""
    if core_text is None:
        core_text = subcircuit(open(f"{ROOT}/ip/tacmir_core.spice").read(), "tacmir_core")
    form = slice_form(cells)
    splitter = break_gates(subcircuit(cells, "splitter"), "splitter", BREAKS["splitter"])

    # Break the flat slice itself once it is extracted, else its comparator
    if form == "extracted":
        slice_probe = break_gates(subcircuit(cells, "slice"), "slice", BREAKS["extracted"], model="nfet")
        blocks = [splitter, slice_probe, probed_core(core_text, target, loop_gates(form, target))]
    else:
        if slice_text is None:
            slice_text = subcircuit(open(f"{ROOT}/ip/slice.spice").read(), "slice")
        comparator = break_gates(subcircuit(cells, "fvf_comparator"), "fvf_comparator", BREAKS["schematic"])
        blocks = [comparator, splitter, *probed_levels(core_text, slice_text, target)]

    sources = "\n".join(f"Vinj_{gate} probe_brk_{gate} probe_{gate} dc 0 ac 0\n"
                        f"Iinj_{gate} 0 probe_brk_{gate} dc 0 ac 0" for gate in loop_gates(form, target))
    return "\n".join(blocks + [sources])


def return_ratio(session, gate):
    """Middlebrook's double injection: voltage then current, T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    session.command(f"alter @vinj_{gate}[acmag] = 1")
    session.command("ac dec 20 1e3 1e10")
    frequency = [f.real for f in session.complex_vector("frequency")]
    forward = session.complex_vector(f"v(probe_brk_{gate})")
    back = session.complex_vector(f"v(probe_{gate})")
    tv = [-b / f for b, f in zip(back, forward)]
    session.command(f"alter @vinj_{gate}[acmag] = 0")
    session.command(f"alter @iinj_{gate}[acmag] = 1")
    session.command("ac dec 20 1e3 1e10")
    current = session.complex_vector(f"i(vinj_{gate})")
    ti = [i / (1 - i) for i in current]
    session.command(f"alter @iinj_{gate}[acmag] = 0")
    return frequency, [(v * i - 1) / (v + i + 2) for v, i in zip(tv, ti)]


def phase_margin(frequency, gain):
    """Margin at the last unity crossing, or None where the loop gain never reaches one."""
    if len(gain) < 2 or len(frequency) != len(gain) or any(g != g for g in gain):
        raise LoopError("loop gain record empty, short or not a number")
    magnitude = [abs(g) for g in gain]
    if magnitude[-1] >= 1:
        raise LoopError(f"loop gain still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")
    crossings = [i for i in range(len(magnitude) - 1) if magnitude[i] >= 1 > magnitude[i + 1]]
    if not crossings:
        return None, magnitude[0]
    i = crossings[-1]
    share = (0 - math.log(magnitude[i])) / (math.log(magnitude[i + 1]) - math.log(magnitude[i]))
    phase = math.degrees(math.atan2(gain[i].imag, gain[i].real))
    phase_next = math.degrees(math.atan2(gain[i + 1].imag, gain[i + 1].real))
    if phase_next - phase > 180:
        phase_next -= 360
    elif phase - phase_next > 180:
        phase_next += 360
    phase_cross = phase + share * (phase_next - phase)
    margin = 180 + phase_cross
    while margin > 180:
        margin -= 360
    while margin <= -180:
        margin += 360
    return margin, magnitude[0]


def main():
    env = environment()
    if len(sys.argv) > 1:
        return measure(env, sys.argv[1])

    # One netlist with every probe would change every loop at once, so each loop gets its
    # own session in a child process
    figures = {}
    for target in ["splitter"] + list(COMPARATORS):
        progress(f"measuring the loop of {'the splitter' if target == 'splitter' else f'comparator {target}'}")
        result = subprocess.run([sys.executable, "-m", "tacmir.stability", str(target)],
                                capture_output=True, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise LoopError(f"loop {target} failed")
        for line in result.stdout.splitlines():
            name, value = [part.strip() for part in line.split("=")]
            figures[name] = float(value)

    # Report every margin and the worst of them, both columns included
    margins = {name: value for name, value in figures.items() if name.startswith("margin_")}
    if not margins:
        raise LoopError("no loop had a unity crossing")
    for name, value in margins.items():
        print(f"{name}_deg = {value:.4g}")
    print(f"phase_margin_deg = {min(margins.values()):.4g}")
    print(f"open_points = {sum(int(value) for name, value in figures.items() if name.startswith('open_'))}")
    return 0


def column_label(farads):
    return f"{round(farads * 1e15)}f"


def measure(env, target):
    cells = netlist_text(env)
    form = slice_form(cells)
    gates = loop_gates(form, target)
    progress(f"breaking the loop of {target} in the {form} slice")
    core = open_core(env, f"stability_{target}.log", loop_netlist(cells, target), top="tacmir_core_probe",
                     top_extra=outer_nodes(gates))
    points = {"low": RANGE_ENDS[0] * NOMINAL_LSB, "high": RANGE_ENDS[1] * NOMINAL_LSB}
    core.set_tap(0)
    core.set_input(True)

    # Find the comparator's threshold, or take the splitter at mid-range on both columns
    if target != "splitter":
        k = int(target)

        def is_high(amps):
            core.set_iin(amps)
            core.op()
            return core.comparator_high(k)

        low, high = bisect(is_high, (k - WINDOW) * NOMINAL_LSB, (k + WINDOW) * NOMINAL_LSB, STEPS)
        points["threshold"] = (low + high) / 2
        columns = [STANDARD_COLUMN]
    else:
        points["middle"] = 4 * NOMINAL_LSB
        columns = [STANDARD_COLUMN, WIDE_COLUMN]

    for column in columns:
        core.session.command(f"alter cin = {column!r}")
        for name, amps in points.items():
            core.set_iin(amps)
            core.op()
            for gate in gates:
                frequency, gain = return_ratio(core.session, gate)
                margin, dc_gain = phase_margin(frequency, gain)
                if target == "splitter":
                    label = f"splitter_{name}_{column_label(column)}"
                else:
                    label = f"{target}_{NAMES[gate]}_{name}"
                progress(f"  {label}: dc loop gain {dc_gain:.3g}, margin {margin}")
                if margin is None:
                    print(f"open_{label} = 1")
                else:
                    print(f"margin_{label} = {margin:.6g}")
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
