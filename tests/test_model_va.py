"""Verilog-A core model against its equations."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from tacmir import model
from tacmir.delay import crossing
from tacmir.fixture import COMPARATORS
from tacmir.records import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "tacmir_core_model.va"
LIBRARY = Path(model.OSDI)
VDD = 1.8
IREF_DROP = 1.1

# Unequal steps and thresholds for each slice, so that a slice or bit taken for another shows
UNTRIMMED = {k: k * 1e-6 + (-1) ** k * 0.13e-6 * k / 7 for k in COMPARATORS}
STEPS = {k: [(58 + k) * 1e-9 * (1 << bit) * (1 + 0.02 * bit) for bit in range(5)] for k in COMPARATORS}
TAP_LEVELS = {k: (k + 0.5) * 1e-6 for k in COMPARATORS}
TAUS = {k: (8 + k) * 1e-9 for k in COMPARATORS}
CODES = {1: 31, 2: 0, 3: 16, 4: 5, 5: 26, 6: 11, 7: 18}


def parameters(reference=8e-6):
    # The bench draws its current plus the 10 Mohm shunt's from IREF; the model's pin takes
    # exactly iref_current at its drop, so this gives a scale of one
    block = {
        "iin_voltage": 0.55, "iin_resistance": 1e3,
        "iref_current": reference + (VDD - IREF_DROP) / 10e6, "iref_drop": IREF_DROP,
        "ib_current": 4e-6, "ib_voltage": 0.6,
        "untrimmed": UNTRIMMED, "steps": STEPS, "tap_levels": TAP_LEVELS, "tau": 10e-9,
    }
    values = model.model_parameters(block)
    values.update({f"tau{k}": TAUS[k] for k in COMPARATORS})
    return values


@pytest.fixture(scope="module")
def library():
    stale = LIBRARY.exists() and LIBRARY.stat().st_mtime < SOURCE.stat().st_mtime
    if not LIBRARY.exists() or stale:
        print(f"building {LIBRARY.relative_to(ROOT)} with make model", flush=True)
        result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not LIBRARY.exists():
            pytest.fail(f"make model failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return LIBRARY


def sweep(folder, values, codes):
    card = model.model_card(values)
    model.run_deck(str(folder), "model_thresholds", model.threshold_deck(card, VDD, codes))
    table = read_wrdata(folder / "model_thresholds.txt", ["i-sweep", "pin"] + [f"c{k}" for k in COMPARATORS],
                        scale="i-sweep")
    return model.threshold_crossings(table["pin"], [table[f"c{k}"] for k in COMPARATORS], VDD / 2)


def test_thresholds_follow_the_trim_codes(library, tmp_path):
    print(f"sweeping the model with codes {CODES}", flush=True)
    found = sweep(tmp_path, parameters(), CODES)
    for k in COMPARATORS:
        expected = model.threshold_at(UNTRIMMED[k], STEPS[k], CODES[k])
        assert found[k - 1] == pytest.approx(expected, abs=0.5e-9), f"comparator {k}"


def test_thresholds_scale_with_iref(library, tmp_path):
    # Halve the reference that the model was given; the deck still draws 8 uA
    values = parameters(reference=16e-6 - (VDD - IREF_DROP) / 10e6)
    found = sweep(tmp_path, values, CODES)
    scale = (8e-6 + (VDD - IREF_DROP) / 10e6) / values["iref_current"]
    for k in COMPARATORS:
        expected = scale * model.threshold_at(UNTRIMMED[k], STEPS[k], CODES[k])
        assert found[k - 1] == pytest.approx(expected, rel=2e-3), f"comparator {k}"


def static_deck(values, input_en, tap_en, column, tap_codes):
    """Operating points with the trims at mid code, one for each tap code, printing c1..c7."""
    def level(name, high):
        return f"V{name} {name} 0 {VDD if high else 0}"

    lines = [level("input_en", input_en), level("tap_en", tap_en)]
    lines += [level(f"tap{bit}", False) for bit in range(3)]
    lines += [level(f"trim{bit}", bit % 5 == 4) for bit in range(35)]
    steps = []
    for code in tap_codes:
        steps += [f"alter vtap{bit} = {VDD if (code >> bit) & 1 else 0}" for bit in range(3)]
        steps += ["op", f"echo tap code {code}", "print " + " ".join(f"v(c{k})" for k in COMPARATORS)]
    nodes = " ".join(f"trim{bit}" for bit in range(35))
    return f"""* model tap check
{model.core_wrapper(model.model_card(values))}
Vvdd vdd 0 {VDD}
{model.standard_sources(f"Iin 0 iin_s {column!r}", ramp=False)}
{chr(10).join(lines)}
X1 iin iref ib input_en tap_en tap0 tap1 tap2 {nodes} c1 c2 c3 c4 c5 c6 c7 vdd 0 tacmir_core
.control
pre_osdi {model.OSDI}
{chr(10).join(steps)}
.endc
.end
"""


def outputs_by_code(folder, text):
    model.run_deck(str(folder), "model_static", text)
    log = (folder / "model_static.log").read_text()
    states = {}
    code = None
    for line in log.splitlines():
        found = re.match(r"tap code (\d+)", line.strip())
        if found:
            code = int(found.group(1))
            states[code] = {}
        found = re.match(r"v\(c(\d)\)\s*=\s*(\S+)", line.strip())
        if found and code is not None:
            states[code][int(found.group(1))] = float(found.group(2))
    return states


def test_tap_code_selects_its_level_during_calibration(library, tmp_path):
    # Each tap level lies half an LSB above its own untrimmed threshold; the column is ignored
    text = static_deck(parameters(), input_en=False, tap_en=True, column=8e-6, tap_codes=range(1, 8))
    states = outputs_by_code(tmp_path, text)
    assert sorted(states) == list(range(1, 8))
    for code, outputs in states.items():
        high = [k for k in COMPARATORS if outputs[k] > VDD / 2]
        assert high == list(range(1, code + 1)), f"tap code {code} sets {high}"


def test_column_is_sensed_while_converting(library, tmp_path):
    # With the tap disabled a tap code changes nothing and 4.5 uA reads as four
    text = static_deck(parameters(), input_en=True, tap_en=False, column=4.5e-6, tap_codes=(1, 7))
    states = outputs_by_code(tmp_path, text)
    for code, outputs in states.items():
        high = [k for k in COMPARATORS if outputs[k] > VDD / 2]
        assert high == [1, 2, 3, 4], f"tap code {code} sets {high}"


def test_each_comparator_has_its_own_pole(library, tmp_path):
    # Toggle the column about comparator 5's mid-code threshold; c5 lags by tau5 ln 2
    threshold = UNTRIMMED[5]
    column = (f"Iin 0 iin_s pwl(0 {threshold - 0.5e-6!r} 20n {threshold - 0.5e-6!r} 21n {threshold + 0.5e-6!r}"
              f" 120n {threshold + 0.5e-6!r} 121n {threshold - 0.5e-6!r})")
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {VDD if bit % 5 == 4 else 0}" for bit in range(35))
    nodes = " ".join(f"trim{bit}" for bit in range(35))
    text = f"""* model pole check
{model.core_wrapper(model.model_card(parameters()))}
Vvdd vdd 0 {VDD}
{model.standard_sources(column, ramp=False)}
Vinput_en input_en 0 {VDD}
Vtap_en tap_en 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
{trims}
X1 iin iref ib input_en tap_en tap0 tap1 tap2 {nodes} c1 c2 c3 c4 c5 c6 c7 vdd 0 tacmir_core
.control
pre_osdi {model.OSDI}
tran 0.05n 220n 0 0.05n
set wr_singlescale
set wr_vecnames
wrdata model_pole.txt i(viin) v(c5)
.endc
.end
"""
    model.run_deck(str(tmp_path), "model_pole", text)
    table = read_wrdata(tmp_path / "model_pole.txt", ["time", "pin", "c5"])
    time, pin, out = list(table["time"]), list(table["pin"]), list(table["c5"])
    for start, rising in ((20e-9, True), (120e-9, False)):
        delay = crossing(time, out, VDD / 2, start, rising) - crossing(time, pin, threshold, start, rising)
        print(f"{'rising' if rising else 'falling'} delay {delay * 1e9:.3f} ns", flush=True)
        assert delay == pytest.approx(TAUS[5] * math.log(2), rel=0.03)
