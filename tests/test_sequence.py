"""Independent-sample sequence and the decks that carry it."""

from pathlib import Path

import pytest

from tacmir import sequence

ROOT = Path(__file__).parent.parent


def steps(levels, start=sequence.HIGH_END):
    previous = [start] + levels[:-1]
    return list(zip(previous, levels))


def test_every_required_step_once():
    taken = steps(sequence.levels())
    required = sequence.required_steps()
    assert len(required) == 64
    for step in required:
        assert taken.count(step) == 1, step


def test_every_step_size_and_both_full_scale_steps():
    centres = [(a, b) for a, b in steps(sequence.levels()) if a in sequence.CENTRES and b in sequence.CENTRES]
    assert sorted({round(b - a) for a, b in centres}) == [-7, -6, -5, -4, -3, -2, -1, 1, 2, 3, 4, 5, 6, 7]
    assert (0.5, 7.5) in centres and (7.5, 0.5) in centres


def test_length_and_ends():
    levels = sequence.levels()
    assert len(levels) == 71
    assert levels[-1] == 7.5
    assert levels.count(sequence.LOW_END) == 4
    assert levels.count(sequence.HIGH_END) == 3


@pytest.mark.parametrize("level, code", [(-0.5, 0), (0.5, 0), (0.99, 0), (1.0, 1), (3.5, 3), (7.5, 7), (8.5, 7)])
def test_code_of(level, code):
    assert sequence.code_of(level) == code


def test_points_step_1_ns_after_each_start():
    corners = sequence.points(100e-9)
    flat = [value for corner in corners[:4] for value in corner]
    assert flat == pytest.approx([100e-9, 8.5e-6, 101e-9, 0.5e-6, 140e-9, 0.5e-6, 141e-9, 8.5e-6], abs=1e-15)
    assert len(corners) == 2 * 71


@pytest.mark.parametrize("deck, name", [("benches/adc.sp", "adc"), ("benches/adc300.sp", "adc300")])
def test_deck_carries_the_sequence(deck, name):
    found = sequence.deck_points((ROOT / deck).read_text())
    wanted = sequence.points(sequence.DECKS[name])
    start = next(index for index, (time, _) in enumerate(found) if time == pytest.approx(wanted[0][0], abs=1e-15))
    taken = found[start:start + len(wanted)]
    assert [t for t, _ in taken] == pytest.approx([t for t, _ in wanted], abs=1e-15)
    assert [i for _, i in taken] == pytest.approx([i for _, i in wanted], abs=1e-15)

    # The level before the first step is the sequence's start
    assert found[start - 1][1] == pytest.approx(8.5e-6, abs=1e-15)


def test_deck_points_reads_continuations():
    text = "* title\nIin 0 n pwl(0 0 1n 2u\n+ 3n -0.5u 4e-9 1.5e-6)\nR1 n 0 1k\n"
    flat = [value for corner in sequence.deck_points(text) for value in corner]
    assert flat == pytest.approx([0, 0, 1e-9, 2e-6, 3e-9, -0.5e-6, 4e-9, 1.5e-6], abs=1e-18)


@pytest.mark.parametrize("text, message", [
    ("* title\nR1 n 0 1k\n", "no pwl source Iin"),
    ("* title\nIin 0 n pwl(0 0 1n)\n", "odd number"),
    ("* title\nIin 0 n pwl(0 0 1n 2q)\n", "unreadable pwl value '2q'"),
])
def test_deck_points_garbled(text, message):
    with pytest.raises(sequence.SequenceError, match=message):
        sequence.deck_points(text)
