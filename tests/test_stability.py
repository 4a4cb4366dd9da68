"""Loop breaking and phase margin."""

import math
from pathlib import Path

import numpy as np
import pytest

from tacmir.stability import LoopError, break_gates, phase_margin, probed_levels, subcircuit

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "bench_cells.spice").read_text()
LEVELS = (CASES / "bench_levels.spice").read_text()


def ports(line):
    return line.split()[2:]


def nodes(text, instance):
    # Take the nodes between the instance name and its subcircuit
    line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
    return line.split()[1:-1]


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip()}


def test_subcircuit_takes_one_definition():
    body = subcircuit(CELLS, "splitter")
    assert body.splitlines() == [
        ".subckt splitter iin tap_in n_gate v_spl vdd vss",
        "XMSW tap_in en iin vss nfet w=2 l=0.15",
        "XM1 n_gate v_spl tap_in vss nfet w=3 l=0.5",
        "XM2 tap_in n_gate vss vss nfet w=1.5 l=3",
        "XMD n_gate n_gate vss vss nfet w=1.5 l=3",
        ".ends splitter",
    ]
    assert subcircuit(CELLS, "splitter_twin").splitlines()[0] == ".subckt splitter_twin iin tap_in n_gate vdd vss"
    assert subcircuit(CELLS, "fvf_comparator").splitlines()[-1] == ".ends fvf_comparator"


def test_subcircuit_ignores_case_of_the_keywords():
    text = "* cells\n.SUBCKT inv a y vdd vss\nXP y a vdd vdd pfet\n.ENDS inv\n"
    assert subcircuit(text, "inv") == ".SUBCKT inv a y vdd vss\nXP y a vdd vdd pfet\n.ENDS inv"


@pytest.mark.parametrize("name", ["split", "comparator", "slice", "splitter_twin_x"])
def test_subcircuit_missing(name):
    with pytest.raises(LoopError, match=f"no subcircuit {name}"):
        subcircuit(CELLS, name)


def test_break_gates_moves_one_gate_and_adds_the_gate_port():
    body = subcircuit(CELLS, "fvf_comparator")
    probe = break_gates(body, "fvf_comparator", [("x", "a", 1)])
    before, after = body.splitlines(), probe.splitlines()

    # Check the header and the end
    assert after[0] == ".subckt fvf_comparator_probe x fvf_bias out vdd vss brk_a a"
    assert after[-1] == ".ends fvf_comparator_probe"

    # Check that only XMN2 changed
    assert after[3] == "XMN2 x brk_a vss vss nfet w=1 l=2"
    assert len(after) == len(before)
    changed = [i for i in range(len(before)) if before[i] != after[i]]
    assert changed == [0, 3, len(before) - 1]
    assert "brk" not in "\n".join(after[1:3] + after[4:-1])


def test_break_gates_two_loops_and_two_devices():
    probe = break_gates(subcircuit(CELLS, "fvf_comparator"), "fvf_comparator", [("x", "a", 1), ("y1", "b", 2)])
    devices = lines_by_name(probe)
    assert probe.splitlines()[0] == ".subckt fvf_comparator_probe x fvf_bias out vdd vss brk_a a brk_b b"
    assert devices["XMN2"] == "XMN2 x brk_a vss vss nfet w=1 l=2"
    assert devices["XMPI"] == "XMPI y1 brk_b vdd vdd pfet w=0.84 l=0.5"
    assert devices["XMNI"] == "XMNI y1 brk_b vss vss nfet w=0.42 l=0.5"

    # Check that the other gates on a and b stay put
    assert devices["XMN3"] == "XMN3 b a vss vss nfet w=1 l=2"
    assert devices["XMP7"] == "XMP7 out b vdd vdd pfet w=1.68 l=0.15"


def test_break_gates_keeps_a_gate_that_is_already_a_port():
    probe = break_gates(subcircuit(CELLS, "splitter"), "splitter", [("tap_in", "n_gate", 1)])
    after = probe.splitlines()
    assert after[0] == ".subckt splitter_probe iin tap_in n_gate v_spl vdd vss brk_n_gate"
    assert after[0].split().count("n_gate") == 1
    assert after[-1] == ".ends splitter_probe"

    # Check the broken device and its neighbours
    devices = lines_by_name(probe)
    assert devices["XM2"] == "XM2 tap_in brk_n_gate vss vss nfet w=1.5 l=3"
    assert devices["XMD"] == "XMD n_gate n_gate vss vss nfet w=1.5 l=3"
    assert devices["XM1"] == "XM1 n_gate v_spl tap_in vss nfet w=3 l=0.5"


@pytest.mark.parametrize(
    "name, drain, gate, count, found",
    [
        ("splitter_twin", "tap_in", "n_gate", 1, 2),
        ("splitter", "n_gate", "tap_in", 1, 0),
        ("splitter", "tap_in", "v_spl", 1, 0),
        ("fvf_comparator", "a", "x", 1, 0),
        ("fvf_comparator", "b", "b", 1, 0),
        ("fvf_comparator", "y1", "b", 1, 2),
        ("fvf_comparator", "y1", "b", 3, 2),
    ],
)
def test_break_gates_needs_the_stated_count(name, drain, gate, count, found):
    message = f"{name}: expected {count} devices from {drain} gated by {gate}, found {found}"
    with pytest.raises(LoopError, match=message):
        break_gates(subcircuit(CELLS, name), name, [(drain, gate, count)])


def test_break_gates_wrong_subcircuit():
    with pytest.raises(LoopError, match="unexpected subcircuit fvf_comparator"):
        break_gates(subcircuit(CELLS, "fvf_comparator"), "splitter", [("tap_in", "n_gate", 1)])


def test_probed_levels_breaks_one_slice():
    slice_probe, core_probe = probed_levels(subcircuit(LEVELS, "tacmir_core"), subcircuit(LEVELS, "slice"), 2)

    # Check the slice copy
    assert slice_probe.splitlines() == [
        ".subckt slice_probe n_gate fvf_bias c vdd vss brk_a a",
        "XMNL x n_gate vss vss nfet w=1.5 l=3",
        "XCMP x fvf_bias c vdd vss brk_a a fvf_comparator_probe",
        ".ends slice_probe",
    ]

    # Check that only XS2 uses the copy
    assert core_probe.splitlines() == [
        ".subckt tacmir_core_probe iin c1 c2 c3 vdd vss probe_brk_a probe_a",
        "XSPL iin tap_in n_gate v_spl vdd vss splitter",
        "XS1 n_gate bias1 c1 vdd vss slice",
        "XS2 n_gate bias2 c2 vdd vss probe_brk_a probe_a slice_probe",
        "XS3 n_gate bias3 c3 vdd vss slice",
        ".ends tacmir_core_probe",
    ]


@pytest.mark.parametrize("target", [1, 3, "3"])
def test_probed_levels_other_slices(target):
    _, core_probe = probed_levels(subcircuit(LEVELS, "tacmir_core"), subcircuit(LEVELS, "slice"), target)
    devices = lines_by_name(core_probe)
    for k in (1, 2, 3):
        probed = devices[f"XS{k}"].endswith(" probe_brk_a probe_a slice_probe")
        assert probed == (k == int(target)), devices[f"XS{k}"]
    assert devices["XSPL"].endswith(" vss splitter")


def test_probed_levels_breaks_the_splitter():
    _, core_probe = probed_levels(subcircuit(LEVELS, "tacmir_core"), subcircuit(LEVELS, "slice"), "splitter")
    assert core_probe.splitlines() == [
        ".subckt tacmir_core_probe iin c1 c2 c3 vdd vss probe_brk_n_gate probe_n_gate",
        "Vprobe_n_gate probe_n_gate n_gate 0",
        "XSPL iin tap_in n_gate v_spl vdd vss probe_brk_n_gate splitter_probe",
        "XS1 n_gate bias1 c1 vdd vss slice",
        "XS2 n_gate bias2 c2 vdd vss slice",
        "XS3 n_gate bias3 c3 vdd vss slice",
        ".ends tacmir_core_probe",
    ]


def test_probe_copies_agree_on_ports():
    comparator = break_gates(subcircuit(CELLS, "fvf_comparator"), "fvf_comparator", [("x", "a", 1)])
    splitter = break_gates(subcircuit(CELLS, "splitter"), "splitter", [("tap_in", "n_gate", 1)])
    core, slice_text = subcircuit(LEVELS, "tacmir_core"), subcircuit(LEVELS, "slice")

    # Match instance nodes to probe ports
    slice_probe, core_probe = probed_levels(core, slice_text, 3)
    assert len(nodes(slice_probe, "XCMP")) == len(ports(comparator.splitlines()[0]))
    assert len(nodes(core_probe, "XS3")) == len(ports(slice_probe.splitlines()[0]))
    _, core_probe = probed_levels(core, slice_text, "splitter")
    assert len(nodes(core_probe, "XSPL")) == len(ports(splitter.splitlines()[0]))


@pytest.mark.parametrize("target", [0, 4, 8, "12"])
def test_probed_levels_unknown_target(target):
    with pytest.raises(LoopError, match=f"no instance for {target} in the core"):
        probed_levels(subcircuit(LEVELS, "tacmir_core"), subcircuit(LEVELS, "slice"), target)


def test_probed_levels_core_without_a_splitter():
    core = subcircuit(LEVELS, "tacmir_core").replace("XSPL", "XSPLIT")
    with pytest.raises(LoopError, match="no instance for splitter in the core"):
        probed_levels(core, subcircuit(LEVELS, "slice"), "splitter")


def test_probed_levels_slice_without_a_comparator():
    slice_text = subcircuit(LEVELS, "slice").replace("XCMP", "XCOMP")
    with pytest.raises(LoopError):
        probed_levels(subcircuit(LEVELS, "tacmir_core"), slice_text, 2)


def loop_gain(frequency, a0, poles):
    gain = np.full(len(frequency), complex(a0))
    for pole in poles:
        gain = gain / (1 + 1j * np.asarray(frequency) / pole)
    return list(gain)


def expected_margin(a0, poles):
    # Find the unity crossing by bisection on log frequency
    low, high = 0.0, 13.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loop_gain([10**middle], a0, poles)[0]) >= 1:
            low = middle
        else:
            high = middle

    # Sum the pole lags there and wrap into (-180, 180]
    margin = 180 - sum(math.degrees(math.atan(10**low / pole)) for pole in poles)
    return 180 - (180 - margin) % 360


def test_expected_margin_of_two_textbook_loops():
    assert expected_margin(1e4, [1e3]) == pytest.approx(90 + math.degrees(math.atan(1e-4)), abs=1e-6)
    assert expected_margin(1e4, [1e3, 1e7 / math.sqrt(2)]) == pytest.approx(45, abs=0.01)


@pytest.mark.parametrize(
    "a0, poles, near",
    [
        (1e4, [1e3], 90),
        (1e4, [1e3, 1e12], 90),
        (1e4, [1e3, 2e7], 66),
        (1e4, [1e3, 1e7 / math.sqrt(2)], 45),
        (100, [1e5, 3e6], 32),
        (1e4, [1e3, 3e6, 3e6], -14),
        (1e4, [1e3, 2e6, 2e6], -23),
        (1e4, [1e5, 1e5, 1e5, 1e5], -157),
    ],
)
def test_phase_margin_of_analytic_loops(a0, poles, near):
    frequency = list(np.logspace(3, 10, 7 * 20 + 1))
    gain = loop_gain(frequency, a0, poles)
    expected = expected_margin(a0, poles)
    assert expected == pytest.approx(near, abs=1)

    margin, first = phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.1)
    assert first == pytest.approx(abs(gain[0]), rel=1e-12)


@pytest.mark.parametrize("a0", [0.5, 0.999])
def test_phase_margin_loop_below_unity(a0):
    frequency = list(np.logspace(3, 10, 141))
    gain = loop_gain(frequency, a0, [1e5, 1e7])
    margin, first = phase_margin(frequency, gain)
    assert margin is None
    assert first == pytest.approx(abs(gain[0]), rel=1e-12)


def pair(phase_first, phase_second, magnitudes=(2.0, 0.5)):
    phases = (phase_first, phase_second)
    return [magnitude * np.exp(1j * math.radians(phase)) for magnitude, phase in zip(magnitudes, phases)]


@pytest.mark.parametrize("first, last", [(-150, -100), (-100, -150)])
def test_phase_margin_takes_the_last_crossing(first, last):
    # Cross unity twice with a flat phase at each crossing
    gain = [4.0] + pair(first, first) + [0.8, 1.5] + pair(last, last) + [0.25]
    margin, first_gain = phase_margin(list(np.logspace(3, 10, len(gain))), gain)
    assert margin == pytest.approx(180 + last, abs=1e-9)
    assert first_gain == 4.0


@pytest.mark.parametrize(
    "phases, magnitudes, expected",
    [
        ((-170, 170), (2.0, 0.25), 10 / 3),
        ((170, -170), (2.0, 0.25), -10 / 3),
        ((-175, -185), (4.0, 0.5), 180 - 175 - 10 * 2 / 3),
        ((-120, -130), (2.0, 0.25), 180 - 120 - 10 / 3),
        ((100, 80), (2.0, 0.25), 180 + 100 - 20 / 3 - 360),
    ],
)
def test_phase_margin_interpolates_across_the_wrap(phases, magnitudes, expected):
    gain = [8.0] + pair(*phases, magnitudes) + [0.1]
    margin, _ = phase_margin(list(np.logspace(3, 6, len(gain))), gain)
    assert margin == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "frequency, gain",
    [
        ([], []),
        ([1e3, 1e4, 1e5], [2.0 + 0j, complex("nan+nanj"), 0.5 + 0j]),
    ],
)
def test_phase_margin_refuses_a_garbled_response(frequency, gain):
    with pytest.raises(LoopError):
        phase_margin(frequency, gain)
