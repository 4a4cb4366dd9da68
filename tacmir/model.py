"""Model bench"""

import math
import os
import re
import shutil
import subprocess
import sys
from typing import NamedTuple

import numpy as np

from tacmir import enob, linearity
from tacmir.adc_post import BenchError, calibration, trim_codes
from tacmir.delay import MeasureError, crossing
from tacmir.fixture import COMPARATORS, ROOT, TRIM_MID, environment, open_core
from tacmir.records import RecordError, find_signal, read_vcd, read_wrdata, value_at
from tacmir.search import SearchError, binary_search, bisect
from tacmir.spice import SpiceError, progress
from tacmir.trim import NOMINAL_LSB, fixtures

OSDI = os.path.join(ROOT, "build", "model", "tacmir_core_model.osdi")
COSIM = os.path.join(ROOT, "build", "cosim", "tacmir_cosim.so")
MODEL_TYPE = "tacmir_core_model"
CARD_FILE = "model_card.spice"
TRIM_BITS = 5

# Threshold bisections as (half window in LSB, steps): about k LSB for the trimmed thresholds,
# about the model's prediction at mid code, and the wide retry about k LSB. Each narrows its
# bracket to 1/32 LSB or less, and the threshold is taken at the bracket's middle.
TRIMMED = (0.25, 4)
PREDICTED = (0.125, 3)
WIDE = (1.6, 7)

# DAC bits measured with every x held, and the column step that gives the mirror gain
DAC_CODES = (0, 1, 2, 4, 8, 16)
HOLD_COLUMN = 4.0
GAIN_STEP = 1.0

# Comparator pole from one toggle of 0.5 LSB about comparator 4's trimmed threshold
POLE_COMPARATOR = 4
POLE_OVERDRIVE = 0.5
POLE_FIRST = 5e-9
POLE_HOLD = 30e-9
POLE_STEP = 0.5e-9

# Widths of the model's comparator threshold and logic inputs, chosen, not measured
THRESHOLD_WIDTH = 1e-9
LOGIC_WIDTH = 0.03

# Pin resistances of the model's IREF and IB, chosen, not measured
PIN_RESISTANCE = 10e3

# Clock and reset as in the whole-circuit bench; the sine starts 1 ns after edge 44
CLOCK = 40e-9
FIRST_EDGE = 120e-9
RELEASE = 1530e-9
SINE_START = 3281e-9
CAL_EDGE = 46

# Coherent sine over the full scale: 5 cycles in 512 samples visit 512 distinct phases
RECORD = 512
CYCLES = 5
SINE_OFFSET = 4e-6
SINE_AMPLITUDE = 4e-6

# Longest run of a model deck, in seconds
DECK_TIMEOUT = 900

# DC sweep of the model's column for its thresholds
SWEEP = (-0.5e-6, 8.5e-6, 2e-9)


class ModelError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and the ngspice runs that it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def stage(message):
    progress(f"{message} ({cpu_seconds():.1f} s CPU)")


# Measurements on the transistors

def search_codes(core):
    """The static calibration of the trim bench, also keeping the gate line with the tap at each k."""
    core.set_input(False)
    codes, gates = {}, {}
    for k in COMPARATORS:
        core.set_tap(k)
        levels = []

        def keep(trial, k=k, levels=levels):
            core.set_trim(k, trial)
            core.op()
            levels.append(core.session.value("v(x1.n_gate)"))
            return core.comparator_high(k)

        codes[k] = binary_search(keep)
        core.set_trim(k, codes[k])
        gates[k] = float(np.mean(levels))
    core.set_tap(0)
    return codes, gates


def bisect_threshold(core, k, centre, lsb, points, window=TRIMMED):
    """Comparator k's threshold as the current entering IIN, by bisection of the source about
    centre (A) with the window in units of lsb, retried about k lsb over a wide window; every
    operating point is kept in points."""
    probed = {}

    def is_high(amps):
        core.set_iin(amps)
        core.op()
        high = core.comparator_high(k)
        probed[amps] = {
            "pin": core.pin_current(),
            "gate": core.session.value("v(x1.n_gate)"),
            "pin_voltage": core.session.value("v(iin)"),
            "x": core.session.value(f"v(x1.xs{k}.x)"),
        }
        points.append(probed[amps])
        return high

    attempts = ((centre, *window), (k * lsb, *WIDE))
    for index, (middle, half, steps) in enumerate(attempts):
        try:
            low, high = bisect(is_high, middle - half * lsb, middle + half * lsb, steps)
            break
        except SearchError as error:
            if index == len(attempts) - 1:
                raise
            progress(f"  comparator {k}: {error}, so the window widens to {WIDE[0]} LSB about {k} LSB")
    below, above = probed[low], probed[high]
    return {
        "threshold": (below["pin"] + above["pin"]) / 2,
        "source": (low + high) / 2,
        "x": (below["x"] + above["x"]) / 2,
    }


def hold_x(core, levels):
    for k in COMPARATORS:
        core.session.command(f"alter vfix{k} = {levels[k]!r}")
        core.session.command(f"alter rfix{k} = 1")


def release_x(core):
    for k in COMPARATORS:
        core.session.command(f"alter rfix{k} = 1e12")


def x_currents(core):
    return {k: core.session.value(f"i(vfix{k})") for k in COMPARATORS}


def measure_dac(core, x_levels):
    """Each slice's DAC current at the single-bit codes with x held at its threshold voltage,
    and the change of that current with the column: the mirror gain."""
    core.set_tap(0)
    core.set_input(True)
    core.set_iin(HOLD_COLUMN * NOMINAL_LSB)
    hold_x(core, x_levels)
    currents = {}
    for code in DAC_CODES:
        for k in COMPARATORS:
            core.set_trim(k, code)
        core.op()
        currents[code] = x_currents(core)
    pin = core.pin_current()
    core.set_iin((HOLD_COLUMN + GAIN_STEP) * NOMINAL_LSB)
    core.op()
    stepped = x_currents(core)
    gains = {k: mirror_gain(currents[TRIM_MID][k], stepped[k], pin, core.pin_current()) for k in COMPARATORS}
    release_x(core)
    core.set_iin(0.0)
    return {k: bit_steps({code: currents[code][k] for code in DAC_CODES}, gains[k]) for k in COMPARATORS}, gains


def measure_pole(core, k, source, lsb, vdd):
    """Delays of comparator k from the column pin crossing its threshold to c at half the supply,
    for a rise and a fall of the overdrive, and the time constant of a single pole that gives them."""
    low, high = source - POLE_OVERDRIVE * lsb, source + POLE_OVERDRIVE * lsb
    fall_time = POLE_FIRST + POLE_HOLD
    core.set_iin(low)
    core.step_input([(0.0, 0.0), (POLE_FIRST, 0.0), (POLE_FIRST + 1e-9, high - low),
                     (fall_time, high - low), (fall_time + 1e-9, 0.0), (1.0, 0.0)])
    record = core.transient(POLE_STEP, fall_time + POLE_HOLD, ["i(viin)", f"v(c{k})"])
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    time, pin, out = record["time"], record["i(viin)"], record[f"v(c{k})"]
    middle = (pin[0] + max(pin)) / 2
    rise = (crossing(time, out, vdd / 2, POLE_FIRST, True, fall_time)
            - crossing(time, pin, middle, POLE_FIRST, True, fall_time))
    fall = (crossing(time, out, vdd / 2, fall_time, False)
            - crossing(time, pin, middle, fall_time, False))
    return rise, fall, pole_time_constant(rise, fall)


# Model parameters from the measurements

def mirror_gain(current, stepped, pin, stepped_pin):
    """Current drawn from a held x per ampere more into IIN."""
    if stepped_pin == pin:
        raise ModelError("the column did not move between the two mirror-gain points")
    gain = (current - stepped) / (stepped_pin - pin)
    if not gain > 0:
        raise ModelError(f"mirror gain {gain:.4g} is not positive")
    return gain


def bit_steps(currents, gain):
    """Each DAC bit's current into x over code 0, referred to the column through the mirror gain;
    currents maps the codes 0, 1, 2, 4, 8 and 16 to the current out of the held x."""
    absent = [code for code in DAC_CODES if code not in currents]
    if absent:
        raise ModelError(f"no DAC current at codes {absent}")
    if not gain > 0:
        raise ModelError(f"mirror gain {gain!r} is not positive")
    return [(currents[1 << bit] - currents[0]) / gain for bit in range(TRIM_BITS)]


def bits(code):
    if not 0 <= code < 1 << TRIM_BITS:
        raise ModelError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def threshold_at(untrimmed, steps, code):
    """The model's threshold at a code: the untrimmed threshold at mid code plus what the code's
    bits add over mid code."""
    return untrimmed + sum(step * (now - mid) for step, now, mid in zip(steps, bits(code), bits(TRIM_MID)))


def untrimmed_from(trimmed, steps, code):
    """The threshold at mid code that the model predicts from one at another code."""
    return trimmed - (threshold_at(0.0, steps, code))


def tap_level(currents, gates, gate, span=0.2 * NOMINAL_LSB, reach=0.3 * NOMINAL_LSB):
    """Column current at which the gate line stands where the tap put it. The points measured with
    the column within span of the one nearest in gate voltage, widened until two distinct currents
    lie in it, give a straight line of current on gate voltage; the line may reach no further
    than reach beyond those points."""
    currents = np.asarray(currents, dtype=float)
    gates = np.asarray(gates, dtype=float)
    if currents.shape != gates.shape or currents.ndim != 1 or len(currents) < 2:
        raise ModelError("the gate-line map needs two or more points of current and voltage")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(gates)) and math.isfinite(gate)):
        raise ModelError("the gate-line map holds a value that is not finite")
    nearest = currents[np.argmin(np.abs(gates - gate))]

    # Widen the span until the line is defined
    while True:
        near = np.abs(currents - nearest) <= span
        if np.ptp(currents[near]) > 1e-9:
            break
        if span > np.ptp(currents):
            raise ModelError("the gate-line map has no two distinct currents")
        span *= 2
    slope, intercept = np.polyfit(gates[near], currents[near], 1)
    if not slope > 0:
        raise ModelError("the gate line does not rise with the column current")
    level = float(intercept + slope * gate)
    beyond = max(currents[near].min() - level, level - currents[near].max(), 0.0)
    if beyond > reach:
        raise ModelError(f"the tap's gate line {gate:.6g} V lies {beyond * 1e9:.0f} nA beyond the measured map")
    return level


def pin_line(currents, voltages):
    """Voltage and resistance of the column pin by a straight-line fit of voltage on current."""
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if currents.shape != voltages.shape or len(currents) < 2 or np.ptp(currents) == 0:
        raise ModelError("the pin fit needs two or more distinct currents")
    slope, intercept = np.polyfit(currents, voltages, 1)
    if not slope > 0:
        raise ModelError(f"the column pin's resistance {slope:.4g} ohm is not positive")
    return float(intercept), float(slope)


def pole_time_constant(rise, fall):
    """Time constant of a single pole that crosses half its swing after the mean of the delays."""
    if not (rise > 0 and fall > 0):
        raise ModelError(f"delays of {rise!r} and {fall!r} s are not both positive")
    return (rise + fall) / 2 / math.log(2)


def model_parameters(block):
    """Parameters of the model card from the block measurements."""
    parameters = {
        "iin_voltage": block["iin_voltage"],
        "iin_resistance": block["iin_resistance"],
        "iref_current": block["iref_current"],
        "iref_drop": block["iref_drop"],
        "iref_resistance": PIN_RESISTANCE,
        "ib_current": block["ib_current"],
        "ib_voltage": block["ib_voltage"],
        "ib_resistance": PIN_RESISTANCE,
        "width": THRESHOLD_WIDTH,
        "logic_width": LOGIC_WIDTH,
    }
    for k in COMPARATORS:
        parameters[f"untrimmed{k}"] = block["untrimmed"][k]
        for bit, step in enumerate(block["steps"][k]):
            parameters[f"step{k}_{bit}"] = step
        parameters[f"tap_level{k}"] = block["tap_levels"][k]
        parameters[f"tau{k}"] = block["tau"]
    return parameters


def model_card(parameters, name="tacmir_model"):
    """The .model line of the Verilog-A core; every value must be finite."""
    lines = [f".model {name} {MODEL_TYPE}"]
    for key, value in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
            raise ModelError(f"parameter name {key!r}")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value!r} is not a finite number")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines)


# Model decks

CORE_PINS = ("iin iref ib input_en tap_en tap0 tap1 tap2 " + " ".join(f"trim{bit}" for bit in range(35))
             + " " + " ".join(f"c{k}" for k in COMPARATORS) + " vdd vss")


def core_wrapper(card):
    """The model in the core's place: a subcircuit with the core's name and pins."""
    return f"""{card}
.subckt tacmir_core {CORE_PINS}
N1 {CORE_PINS} tacmir_model
.ends tacmir_core"""


def standard_sources(column, ramp=True):
    """The bench's sources at the pins; the reference and bias ramp with the supply unless held for DC."""
    reference, bias = ("pwl(0 0 100n 8u)", "pwl(0 0 100n 4u)") if ramp else ("8u", "4u")
    return f"""* Column through the standard source
{column}
Rin iin_s 0 10meg
Cin iin_s 0 100f
Viin iin_s iin 0

* Reference current drawn from IREF, and IB, through the same source
Iref iref_s 0 {reference}
Riref iref_s 0 10meg
Ciref iref_s 0 100f
Viref iref iref_s 0
Iib 0 ib_s {bias}
Rib ib_s 0 10meg
Cib ib_s 0 100f
Vib ib_s ib 0"""


def record_stop(samples=RECORD):
    """End of a logic deck: two edges past the read-out of the last of samples conversions."""
    release_edge = FIRST_EDGE + math.ceil((RELEASE - FIRST_EDGE) / CLOCK) * CLOCK - CLOCK
    return release_edge + (CAL_EDGE + samples + 2) * CLOCK + 1e-9


def sine_column(record=RECORD, cycles=CYCLES):
    """Coherent sine into the column from its lowest point, so that it starts without a step."""
    frequency = cycles / (record * CLOCK)
    return f"Iin 0 iin_s sin({SINE_OFFSET!r} {SINE_AMPLITUDE!r} {frequency!r} {SINE_START!r} 0 -90)"


def logic_deck(card, vdd, title, column, stop, name, analog=False):
    """Calibration, then the column's waveform, with the logic through d_cosim as in the
    whole-circuit bench; writes name.vcd, and name.txt with the column and IREF pins' currents."""
    trims = " ".join(f"trim{bit}" for bit in reversed(range(35)))
    trims_in = " ".join(f"trim{bit}" for bit in range(35))
    trims_out = " ".join(f"trim{bit}_a" for bit in range(35))
    pin_record = f"wrdata {name}.txt i(viin) i(viref)" if analog else ""
    return f"""* Tacmir model, {title}
{core_wrapper(card)}

Vvdd vdd 0 pwl(0 0 100n {vdd})

{standard_sources(column)}

* Clock and reset pins through 1 kOhm with 0.5 ns edges
Vclk clk_s 0 pulse(0 {vdd} {FIRST_EDGE!r} 0.5n 0.5n 19.5n {CLOCK!r})
Rclk clk_s clk_pin 1k
Cclk clk_pin 0 5f
Vrst rst_s 0 pwl(0 0 {RELEASE!r} 0 {RELEASE + 0.5e-9!r} {vdd})
Rrst rst_s rst_pin 1k
Crst rst_pin 0 5f

X1 iin iref ib input_en_a tap_en_a tap0_a tap1_a tap2_a {trims_out}
+ c1_a c2_a c3_a c4_a c5_a c6_a c7_a vdd 0 tacmir_core

Cc1 c1_a 0 5f
Cc2 c2_a 0 5f
Cc3 c3_a 0 5f
Cc4 c4_a 0 5f
Cc5 c5_a 0 5f
Cc6 c6_a 0 5f
Cc7 c7_a 0 5f

* Bridges and logic as in the whole-circuit bench, C reaching the logic 1 ns after the clock
.model tacmir_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n)
abridge_in [clk_pin rst_pin] [clk rst_n] tacmir_adc
.model tacmir_adc_setup adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1.1n fall_delay=1.1n)
abridge_c [c1_a c2_a c3_a c4_a c5_a c6_a c7_a] [c1 c2 c3 c4 c5 c6 c7] tacmir_adc_setup
.model tacmir_logic d_cosim simulation="{COSIM}" delay=1n
alogic [c7 c6 c5 c4 c3 c2 c1 rst_n clk] [{trims}
+ tap2 tap1 tap0 tap_en input_en cal_done b2 b1 b0] tacmir_logic
.model tacmir_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.5n t_fall=0.5n)
abridge_out [b0 b1 b2 cal_done input_en tap_en tap0 tap1 tap2 {trims_in}]
+ [b0_a b1_a b2_a cal_done_a input_en_a tap_en_a tap0_a tap1_a tap2_a {trims_out}] tacmir_dac
Cb0 b0_a 0 5f
Cb1 b1_a 0 5f
Cb2 b2_a 0 5f
Ccd cal_done_a 0 5f

.control
pre_osdi {OSDI}
set num_threads=1
save v(clk_pin) i(viin) i(viref)
tran 0.1n {stop!r} 0 0.5n uic
set wr_singlescale
set wr_vecnames
{pin_record}
eprvcd -t 1p clk rst_n cal_done b0 b1 b2 {trims_in} > {name}.vcd
.endc
.end
"""


def sine_deck(card, vdd):
    return logic_deck(card, vdd, "calibration and coherent sine", sine_column(), record_stop(), "model_sine")


def threshold_deck(card, vdd, codes):
    """The model at DC with the trim codes held and the column swept."""
    def level(name, high):
        return f"V{name} {name} 0 {vdd if high else 0}"

    controls = [level("input_en", True), level("tap_en", False)] + [level(f"tap{bit}", False) for bit in range(3)]
    trims = [level(f"trim{TRIM_BITS * (k - 1) + bit}", value)
             for k in COMPARATORS for bit, value in enumerate(bits(codes[k]))]
    start, stop, step = SWEEP
    outputs = " ".join(f"v(c{k})" for k in COMPARATORS)
    nodes = " ".join(f"trim{bit}" for bit in range(35))
    return f"""* Tacmir model, thresholds at the calibrated codes
{core_wrapper(card)}

Vvdd vdd 0 {vdd}

{standard_sources("Iin 0 iin_s 0", ramp=False)}

{chr(10).join(controls + trims)}

X1 iin iref ib input_en tap_en tap0 tap1 tap2 {nodes}
+ c1 c2 c3 c4 c5 c6 c7 vdd 0 tacmir_core

.control
pre_osdi {OSDI}
set num_threads=1
dc iin {start!r} {stop!r} {step!r}
set wr_singlescale
set wr_vecnames
wrdata model_thresholds.txt i(viin) {outputs}
.endc
.end
"""


def run_deck(folder, name, text):
    """Write a deck and run it in ngspice; a non-zero exit, an error line or no output fails."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ModelError("ngspice is not on PATH")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=DECK_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice on {name}.sp ran past {DECK_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|cannot open|fatal)", line, re.IGNORECASE) or "d_cosim failed" in line]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice on {name}.sp exited {result.returncode}: {' | '.join(errors[:3])}")


# Model results

CODE_BITS = ("b0", "b1", "b2")


def read_logic(path):
    """Clock, reset, cal_done, B and trim signals of the sine deck's dump."""
    record = read_vcd(path)
    names = ["clk", "rst_n", "cal_done", *CODE_BITS] + [f"trim{bit}" for bit in range(35)]
    signals = {}
    for name in names:
        try:
            signals[name] = find_signal(record, name)
        except KeyError as error:
            raise ModelError(f"{path}: {error.args[0]}") from None
    return signals


def code_at(signals, time):
    code = 0
    for position, name in enumerate(CODE_BITS):
        bit = value_at(signals[name], time)
        if bit not in (0, 1):
            raise ModelError(f"{name} is {'unknown' if bit is None else bit} at {time:.6e} s")
        code |= bit << position
    return code


class Conversions(NamedTuple):
    codes: list
    times: list
    calibrated: float
    period: float
    cycles: int


def sampled_codes(signals, count):
    """Codes of count conversions from the first, each read half a period after the edge that
    follows its sampling edge, with the sampling edges' times; the record must reach the edge
    after the last read-out."""
    _, calibrated, edges, period, cal_edge, cycles = calibration(signals)
    first = cal_edge - 1
    last = first + count - 1
    if last + 2 >= len(edges):
        raise ModelError(f"the record ends {len(edges) - 1 - first} edges after the first conversion, "
                         f"{count + 2} needed")
    codes = [code_at(signals, edges[sample + 1] + period / 2) for sample in range(first, last + 1)]
    return Conversions(codes, [float(edges[sample]) for sample in range(first, last + 1)], calibrated, period, cycles)


def threshold_crossings(currents, outputs, level):
    """Pin current at which each output rises through level in a DC sweep; an output that does
    not cross exactly once fails."""
    currents = np.asarray(currents, dtype=float)
    found = []
    for index, values in enumerate(outputs, start=1):
        values = np.asarray(values, dtype=float)
        if values.shape != currents.shape:
            raise ModelError(f"output {index} has {values.shape} points against {currents.shape}")
        above = values > level
        changes = np.flatnonzero(above[1:] != above[:-1])
        if len(changes) != 1 or above[0]:
            raise ModelError(f"output {index} crosses {level:.4g} V {len(changes)} times"
                             + (", starting high" if above[0] else ""))
        i = changes[0]
        share = (level - values[i]) / (values[i + 1] - values[i])
        found.append(float(currents[i] + share * (currents[i + 1] - currents[i])))
    return found


def worst_mismatch(model, transistor, lsb):
    """Worst |model - transistor| threshold difference in LSB, and its comparator (the first of ties)."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != (linearity.THRESHOLD_COUNT,) or transistor.shape != model.shape:
        raise ModelError(f"{linearity.THRESHOLD_COUNT} thresholds of each are needed, got "
                         f"{model.shape} and {transistor.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ModelError("a threshold is not finite")
    if not lsb > 0:
        raise ModelError(f"LSB {lsb!r} is not positive")
    differences = np.abs(model - transistor) / lsb
    worst = int(np.argmax(differences))
    return float(differences[worst]), worst + 1


# Bench

def measure_blocks(env):
    """Parameters and trimmed thresholds from block simulations of the transistors."""
    core = open_core(env, "model.log", fixtures())
    vdd = env["vdd"]
    try:
        stage("searching the trim codes with the tap")
        codes, tap_gates = search_codes(core)
        progress("trim codes " + " ".join(f"{codes[k]:05b}" for k in COMPARATORS))
        block = {
            "codes": codes,
            "iref_current": core.session.value("i(viref)"),
            "iref_drop": core.session.value("v(vdd)") - core.session.value("v(iref)"),
            "ib_current": core.session.value("i(vib)"),
            "ib_voltage": core.session.value("v(ib)"),
        }

        stage("bisecting the trimmed thresholds")
        lsb = core.lsb()
        core.set_input(True)
        core.set_tap(0)
        points = []
        trimmed = {k: bisect_threshold(core, k, k * lsb, lsb, points) for k in COMPARATORS}
        block["trimmed"] = {k: trimmed[k]["threshold"] for k in COMPARATORS}
        block["lsb"] = core.lsb()

        stage("measuring the DAC bits with x held")
        block["steps"], block["gains"] = measure_dac(core, {k: trimmed[k]["x"] for k in COMPARATORS})

        stage("bisecting the thresholds at mid code")
        for k in COMPARATORS:
            core.set_trim(k, TRIM_MID)
        block["untrimmed"] = {}
        for k in COMPARATORS:
            predicted = untrimmed_from(trimmed[k]["threshold"], block["steps"][k], codes[k])
            block["untrimmed"][k] = bisect_threshold(core, k, predicted, lsb, points, PREDICTED)["threshold"]

        stage("reading the tap levels through the gate line")
        currents = [point["pin"] for point in points]
        block["tap_levels"] = {k: tap_level(currents, [point["gate"] for point in points], tap_gates[k])
                               for k in COMPARATORS}
        block["iin_voltage"], block["iin_resistance"] = pin_line(currents, [point["pin_voltage"] for point in points])

        stage(f"toggling comparator {POLE_COMPARATOR} about its trimmed threshold")
        for k in COMPARATORS:
            core.set_trim(k, codes[k])
        rise, fall, block["tau"] = measure_pole(core, POLE_COMPARATOR, trimmed[POLE_COMPARATOR]["source"], lsb, vdd)
        block["pole_delays"] = (rise, fall)

        # The transient starts from one more operating point
        block["operating_points"] = core.operating_points + 1
    finally:
        core.session.close()
    return block


def run_model(env, block):
    """Calibrate the model through the logic, convert the sine, then find its trimmed thresholds."""
    folder, vdd = env["folder"], env["vdd"]
    for path, target in ((OSDI, "make model"), (COSIM, "make cosim")):
        if not os.path.isfile(path):
            raise ModelError(f"{path} is missing: run {target}")
    card = model_card(model_parameters(block))
    with open(os.path.join(folder, CARD_FILE), "w") as stream:
        stream.write(card + "\n")

    stage(f"running the model: calibration, then {CYCLES} cycles of the sine in {RECORD} samples")
    run_deck(folder, "model_sine", sine_deck(card, vdd))
    signals = read_logic(os.path.join(folder, "model_sine.vcd"))
    conversions = sampled_codes(signals, RECORD)
    model_codes = dict(zip(COMPARATORS, trim_codes(signals, conversions.calibrated + conversions.period / 2)))
    progress("model trim codes " + " ".join(f"{model_codes[k]:05b}" for k in COMPARATORS)
             + f", calibration done in {conversions.cycles} cycles")
    visits = np.bincount(conversions.codes, minlength=linearity.CODE_COUNT)
    progress("samples of each code " + " ".join(str(count) for count in visits))

    stage("sweeping the model's column at its trim codes")
    run_deck(folder, "model_thresholds", threshold_deck(card, vdd, model_codes))
    table = read_wrdata(os.path.join(folder, "model_thresholds.txt"),
                        ["i-sweep", "pin"] + [f"c{k}" for k in COMPARATORS], scale="i-sweep")
    found = threshold_crossings(table["pin"], [table[f"c{k}"] for k in COMPARATORS], vdd / 2)
    return {
        "enob": enob.enob(conversions.codes, CYCLES, full_scale_codes=linearity.CODE_COUNT),
        "codes": model_codes,
        "thresholds": dict(zip(COMPARATORS, found)),
        "cal_cycles": conversions.cycles,
    }


def figures_of(block, model):
    lsb = block["lsb"]
    transistor = [block["trimmed"][k] for k in COMPARATORS]
    found = [model["thresholds"][k] for k in COMPARATORS]
    mismatch, worst = worst_mismatch(found, transistor, lsb)
    figures = {
        "enob_bits": model["enob"],
        "threshold_mismatch_lsb": mismatch,
        "threshold_mismatch_comparator": worst,
        "threshold_error_lsb": linearity.threshold_error(found, lsb)[0],
        "model_cal_cycles": model["cal_cycles"],
        "lsb_ua": lsb * 1e6,
        "tau_ns": block["tau"] * 1e9,
        "pole_rise_ns": block["pole_delays"][0] * 1e9,
        "pole_fall_ns": block["pole_delays"][1] * 1e9,
        "iin_voltage_v": block["iin_voltage"],
        "iin_resistance_kohm": block["iin_resistance"] / 1e3,
    }
    for k in COMPARATORS:
        figures[f"untrimmed_{k}_ua"] = block["untrimmed"][k] * 1e6
        figures[f"dac_full_scale_{k}_lsb"] = sum(block["steps"][k]) / lsb
        figures[f"dac_msb_{k}_lsb"] = block["steps"][k][-1] / lsb
        figures[f"mirror_gain_{k}"] = block["gains"][k]
        figures[f"tap_level_{k}_ua"] = block["tap_levels"][k] * 1e6
        figures[f"trim_code_{k}"] = block["codes"][k]
        figures[f"threshold_{k}_ua"] = block["trimmed"][k] * 1e6
        figures[f"model_trim_code_{k}"] = model["codes"][k]
        figures[f"model_threshold_{k}_ua"] = model["thresholds"][k] * 1e6
    figures["operating_points"] = block["operating_points"]
    figures["cpu_seconds"] = cpu_seconds()
    return figures


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main():
    env = environment()
    try:
        block = measure_blocks(env)
        model = run_model(env, block)
        figures = figures_of(block, model)
    except (ModelError, SearchError, SpiceError, MeasureError, BenchError, RecordError, ValueError) as error:
        progress(f"model: error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
