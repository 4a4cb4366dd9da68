# Slice layout's netlist reader

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "slice_netlist")
sys.path.insert(0, os.path.join(ROOT, "layout"))

from slice_netlist import flatten, read_subcircuits  # noqa: E402


def devices_of(case):
    return {device.name: device for device in flatten(read_subcircuits([os.path.join(CASES, case)]), "slice")}


def test_flat_names_sizes_and_terminals():
    devices = devices_of("small.spice")
    assert sorted(devices) == ["xcmp/xcc", "xcmp/xmn2", "xcmp/xrc", "xdac/xmt0", "xmnl", "xmpu1"]

    # sizes in nm, width and length not exchanged
    leg = devices["xmnl"]
    assert (leg.kind, leg.w, leg.l) == ("n", 1000, 2000)
    assert leg.nets == {"d": "x", "g": "n_gate", "s": "vss", "b": "vss"}

    # continuation line joined
    unit = devices["xmpu1"]
    assert (unit.kind, unit.w, unit.l) == ("p", 4000, 4000)
    assert unit.nets == {"d": "x", "g": "n_gate", "s": "vdd", "b": "vdd"}


def test_ports_map_into_children():
    devices = devices_of("small.spice")
    switch = devices["xdac/xmt0"]
    assert switch.nets == {"d": "x", "g": "c", "s": "xdac/s0", "b": "vdd"}
    assert (switch.w, switch.l) == (420, 150)

    # node 0 on an instance is vss, inner nets carry the instance's prefix
    assert devices["xcmp/xmn2"].nets == {"d": "x", "g": "xcmp/a", "s": "vss", "b": "vss"}


def test_passives():
    devices = devices_of("small.spice")
    resistor = devices["xcmp/xrc"]
    assert (resistor.kind, resistor.w, resistor.l) == ("r", 350, 20000)
    assert resistor.nets == {"a": "xcmp/a", "b": "xcmp/rc"}
    capacitor = devices["xcmp/xcc"]
    assert (capacitor.kind, capacitor.w, capacitor.l) == ("c", 4000, 4000)
    assert capacitor.nets == {"top": "xcmp/rc", "bottom": "vss"}


@pytest.mark.parametrize("case, message", [
    ("no_width.spice", "no w"),
    ("multiplier.spice", "m and nf"),
    ("missing_node.spice", "nodes where"),
    ("no_ends.spice", "no .ends"),
    ("no_dac.spice", "trim_dac not found"),
    ("xhigh.spice", "no layout for model"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(SystemExit, match=message):
        devices_of(case)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        devices_of("absent.spice")
