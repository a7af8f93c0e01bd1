import math

import pytest

from pigrail import trim


def part(v8, step=0.008, log=None):
    """A part whose mean rail moves by step a code from v8 at code 8."""

    def read(code, load_ma):
        if log is not None:
            log.append((code, load_ma))
        return v8 + step * (code - 8)

    return read


def test_known_answers():
    readings = []
    found = trim.trim(part(0.9045, log=readings))
    assert (found.code, found.passed) == (7, True)
    assert found.v8 == pytest.approx(0.9045)
    assert found.confirm == pytest.approx(0.8965)
    assert readings == [(8, 0.2), (7, 0.2)]

    found = trim.trim(part(0.870))
    assert (found.code, found.passed) == (12, True)
    assert found.confirm == pytest.approx(0.902)


def test_codes_mirror_about_the_aim():
    assert trim.trim(part(0.9045)).code == 7
    assert trim.trim(part(0.8955)).code == 9
    assert trim.trim(part(0.9235)).code == 5
    assert trim.trim(part(0.8765)).code == 11
    assert trim.choose_code(0.900) == (8, 8)


def test_reversed_step_fails():
    found = trim.trim(part(0.9045, step=-0.008))
    assert found.code == 7
    assert found.confirm == pytest.approx(0.9125)
    assert not found.passed
    assert "outside" in found.reason


def test_clipped_code_that_misses_fails():
    found = trim.trim(part(0.976))
    assert found.code == 0
    assert found.confirm == pytest.approx(0.912)
    assert not found.passed
    assert "clipped" in found.reason


def test_clipped_at_both_ends():
    assert trim.choose_code(0.976) == (0, -2)
    assert trim.choose_code(0.800) == (15, 21)
    low = trim.trim(part(0.8465))
    assert (low.code, low.passed) == (15, True)
    assert "clipped" not in low.reason
    high = trim.trim(part(0.8235))
    assert (high.code, high.passed) == (15, False)


def sequence(*values):
    """A reader that gives these values in turn, whatever the code."""
    remaining = list(values)
    return lambda code, load_ma: remaining.pop(0)


def test_window_is_five_millivolts_either_side():
    for offset, passes in [(0.0045, True), (-0.0045, True), (0.0055, False), (-0.0055, False)]:
        found = trim.trim(sequence(0.900, 0.900 + offset))
        assert found.code == 8
        assert found.passed is passes


def test_step_factor_of_two_moves_the_code():
    # a procedure with 4 or 16 mV a code would pick 15 or 10 here
    assert trim.choose_code(0.870) == (12, 12)
    assert trim.choose_code(0.9285) == (4, 4)


def test_code_follows_the_rails_own_step():
    # review finding R25: a part whose rail moves 7.485 mV a code, 19.99 mV low at code 8; rounding
    # on the divider's 8 mV picks code 10, 5.02 mV low, and the rail's 7.5 mV picks code 11
    slow = part(0.88001, step=0.007485)
    found = trim.trim(slow)
    assert (found.code, found.passed) == (11, True)
    assert found.confirm == pytest.approx(0.902465)
    assert slow(10, 0.2) - trim.CENTER < -trim.WINDOW


def test_aim_moves_the_code_and_is_bounded():
    assert trim.choose_code(0.9045, aim=0.902)[0] == 8
    assert trim.choose_code(0.9045, aim=0.898)[0] == 7
    found = trim.trim(part(0.9045), aim=0.902)
    assert (found.code, found.passed) == (8, True)
    with pytest.raises(ValueError):
        trim.trim(part(0.9045), aim=0.903)
    with pytest.raises(ValueError):
        trim.trim(part(0.9045), aim=0.897)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.9", True])
def test_missing_first_reading_raises(bad):
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code, load_ma: bad)


@pytest.mark.parametrize("bad", [None, math.nan])
def test_missing_confirmation_raises(bad):
    with pytest.raises(trim.TrimError):
        trim.trim(sequence(0.9045, bad))


def test_failing_reader_raises():
    def read(code, load_ma):
        raise RuntimeError("ngspice stopped")

    with pytest.raises(trim.TrimError, match="ngspice stopped"):
        trim.trim(read)
