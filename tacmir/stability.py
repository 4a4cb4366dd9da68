"""Loop stability bench"""

import math
import re
import sys

from tacmir.fixture import COMPARATORS, ROOT, environment, open_core
from tacmir.search import bisect
from tacmir.spice import progress
from tacmir.trim import NOMINAL_LSB

RANGE_ENDS = (-0.5, 8.5)

# Where each loop is broken: the comparator's follower at its feedback device's gate, the
# splitter at its follower's gate. The comparator's replica inverter, tied input to output,
# is a single-stage loop and is not probed.
BREAKS = {
    "comparator": [("x", "a", 1)],
    "splitter": [("tap_in", "n_gate", 1)],
}
LOOPS = {kind: [gate for _, gate, _ in breaks] for kind, breaks in BREAKS.items()}
NAMES = {"a": "follower", "n_gate": "splitter"}
WINDOW = 1.6
STEPS = 7


class LoopError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise LoopError(f"no subcircuit {name}")
    return match.group(0)


def break_gates(body, name, breaks):
    """Copy a subcircuit with loops broken at device gates. Each break (drain, gate, count)
    moves the gate of the count devices from drain to a rail gated by gate to a new port brk_GATE,
    and brings gate out as a port where it is not one already."""
    lines = body.splitlines()
    header = lines[0].split()
    if header[1] != name:
        raise LoopError(f"unexpected subcircuit {header[1]}")
    ports = header[2:]
    for drain, gate, count in breaks:
        found = 0
        for index, line in enumerate(lines):
            fields = line.split()
            if (len(fields) > 5 and fields[0].upper().startswith("X") and fields[1] == drain
                    and fields[2] == gate and fields[3] in ("vss", "vdd") and "fet" in fields[5]):
                fields[2] = f"brk_{gate}"
                lines[index] = " ".join(fields)
                found += 1
        if found != count:
            raise LoopError(f"{name}: expected {count} devices from {drain} gated by {gate}, found {found}")
        ports = ports + [f"brk_{gate}"] + ([] if gate in ports else [gate])
    lines[0] = " ".join([".subckt", name + "_probe"] + ports)
    lines[-1] = f".ends {name}_probe"
    return "\n".join(lines)


def probe_nodes(gates):
    return " ".join(f"brk_{gate} {gate}" for gate in gates)


def probed_levels(core_text, slice_text, target):
    """Upper levels with the loops of target ('splitter' or a slice number) brought out to
    core ports probe_brk_GATE and probe_GATE."""
    gates = LOOPS["splitter" if str(target) == "splitter" else "comparator"]
    outer = " ".join(f"probe_brk_{gate} probe_{gate}" for gate in gates)

    slice_probe = slice_text.replace(".subckt slice ", ".subckt slice_probe ", 1)
    slice_probe = re.sub(r"^\.ends.*$", ".ends slice_probe", slice_probe, flags=re.M)
    head, rest = slice_probe.split("\n", 1)
    rest, count = re.subn(r"^(XCMP\s.*?)\bfvf_comparator\s*$",
                          rf"\1{probe_nodes(LOOPS['comparator'])} fvf_comparator_probe", rest, flags=re.M)
    if count != 1:
        raise LoopError("no comparator instance XCMP in the slice")
    slice_probe = head + " " + probe_nodes(LOOPS["comparator"]) + "\n" + rest

    core_probe = core_text.replace(".subckt tacmir_core ", ".subckt tacmir_core_probe ", 1)
    core_probe = re.sub(r"^\.ends.*$", ".ends tacmir_core_probe", core_probe, flags=re.M)
    head, rest = core_probe.split("\n", 1)
    if str(target) == "splitter":
        # The splitter's gate line is already a port, so its return side is n_gate itself
        rest, count = re.subn(r"^(XSPL\s.*?)\bsplitter\s*$", r"\1probe_brk_n_gate splitter_probe", rest, flags=re.M)
        rest = "Vprobe_n_gate probe_n_gate n_gate 0\n" + rest
    else:
        rest, count = re.subn(rf"^(XS{target}\s.*?)\bslice\s*$", rf"\1{outer} slice_probe", rest, flags=re.M)
    if count != 1:
        raise LoopError(f"no instance for {target} in the core")
    return slice_probe, head + " " + outer + "\n" + rest


def loop_netlist(target):
    """Extra lines for the fixture: probe copies of the blocks and the injection sources."""
    cells = open(environment()["netlist"]).read()
    comparator = break_gates(subcircuit(cells, "fvf_comparator"), "fvf_comparator", BREAKS["comparator"])
    splitter = break_gates(subcircuit(cells, "splitter"), "splitter", BREAKS["splitter"])
    slice_text = subcircuit(open(f"{ROOT}/ip/slice.spice").read(), "slice")
    core_text = subcircuit(open(f"{ROOT}/ip/tacmir_core.spice").read(), "tacmir_core")
    slice_probe, core_probe = probed_levels(core_text, slice_text, target)
    gates = LOOPS["splitter" if str(target) == "splitter" else "comparator"]
    sources = "\n".join(f"Vinj_{gate} probe_brk_{gate} probe_{gate} dc 0 ac 0\n"
                        f"Iinj_{gate} 0 probe_brk_{gate} dc 0 ac 0" for gate in gates)
    return "\n".join([comparator, splitter, slice_probe, core_probe, sources])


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
    targets = ["splitter"] + list(COMPARATORS)
    figures = {}
    margins = []
    open_points = 0
    # One netlist with every probe would change every loop at once, so each loop gets its
    # own session in a child process
    if len(sys.argv) > 1:
        return measure(env, sys.argv[1])
    import subprocess
    for target in targets:
        progress(f"measuring the loop of {'the splitter' if target == 'splitter' else f'comparator {target}'}")
        result = subprocess.run([sys.executable, "-m", "tacmir.stability", str(target)],
                                capture_output=True, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise LoopError(f"loop {target} failed")
        for line in result.stdout.splitlines():
            name, value = [part.strip() for part in line.split("=")]
            figures[name] = float(value)
            if name.startswith("margin_"):
                margins.append(float(value))
            if name.startswith("open_"):
                open_points += int(float(value))
    if not margins:
        raise LoopError("no loop had a unity crossing")
    for name, value in figures.items():
        if name.startswith("margin_"):
            print(f"{name}_deg = {value:.4g}")
    print(f"phase_margin_deg = {min(margins):.4g}")
    print(f"open_points = {open_points}")
    return 0


def measure(env, target):
    gates = LOOPS["splitter" if target == "splitter" else "comparator"]
    outer = " ".join(f"probe_brk_{gate} probe_{gate}" for gate in gates)
    core = open_core(env, f"stability_{target}.log", loop_netlist(target), top="tacmir_core_probe", top_extra=outer)
    points = {"low": RANGE_ENDS[0] * NOMINAL_LSB, "high": RANGE_ENDS[1] * NOMINAL_LSB}
    core.set_tap(0)
    core.set_input(True)
    if target != "splitter":
        k = int(target)

        def is_high(amps):
            core.set_iin(amps)
            core.op()
            return core.comparator_high(k)

        low, high = bisect(is_high, (k - WINDOW) * NOMINAL_LSB, (k + WINDOW) * NOMINAL_LSB, STEPS)
        points["threshold"] = (low + high) / 2
    else:
        points["middle"] = 4 * NOMINAL_LSB
    for name, amps in points.items():
        core.set_iin(amps)
        core.op()
        for gate in gates:
            frequency, gain = return_ratio(core.session, gate)
            margin, dc_gain = phase_margin(frequency, gain)
            label = f"{target}_{NAMES[gate]}_{name}" if target != "splitter" else f"splitter_{name}"
            progress(f"  {label}: dc loop gain {dc_gain:.3g}, margin {margin}")
            if margin is None:
                print(f"open_{label} = 1")
            else:
                print(f"margin_{label} = {margin:.6g}")
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
