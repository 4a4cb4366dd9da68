"""Probe names inside the slice."""

from pathlib import Path

import pytest

from tacmir.fixture import ProbeError, slice_form, slice_probe

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "bench_cells.spice").read_text()
LEVELS = (CASES / "bench_levels.spice").read_text()
EXTRACTED = (CASES / "extracted_slice.spice").read_text()
UNLABELLED = (CASES / "extracted_slice_unlabelled.spice").read_text()


def test_forms():
    assert slice_form(CELLS) == "schematic"
    assert slice_form(EXTRACTED) == "extracted"
    assert slice_form(UNLABELLED) == "extracted"


@pytest.mark.parametrize("k, path, name", [(3, "x", "x1.xs3.x"), (3, "xcmp.a", "x1.xs3.xcmp.a"),
                                           (7, "xcmp.b", "x1.xs7.xcmp.b")])
def test_schematic_names(k, path, name):
    assert slice_probe(CELLS, k, path, LEVELS) == name


@pytest.mark.parametrize("k, path, name", [(3, "x", "x1.xs3.x"), (3, "xcmp.a", "x1.xs3.xcmp_a"),
                                           (7, "xcmp.b", "x1.xs7.xcmp_b")])
def test_extracted_names(k, path, name):
    assert slice_probe(EXTRACTED, k, path) == name


def test_real_schematic_slice_has_the_probed_nodes():
    # Follow the project's own slice into the small cells, which carry nodes a and b
    assert slice_probe(CELLS, 4, "xcmp.b") == "x1.xs4.xcmp.b"


@pytest.mark.parametrize("netlist, path, message", [
    (UNLABELLED, "xcmp.a", "no net xcmp_a"),
    (EXTRACTED, "xcmp.y9", "no net xcmp_y9"),
    (CELLS, "xcmp.y9", "no node y9"),
    (CELLS, "xdac.a", "no instance xdac"),
    ("* no cells\n", "xcmp.a", "no subcircuit fvf_comparator"),
])
def test_missing_names_fail(netlist, path, message):
    with pytest.raises(ProbeError, match=message):
        slice_probe(netlist, 1, path, LEVELS)
