"""Tap fit of the attenuator on synthetic sweeps and responses"""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402
import top_taps  # noqa: E402

LSB = 6.25e-3
TAPS = np.array([4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0])


def sweep_columns(source_ohm, divider_ohm):
    """A sweep whose VIN node lies below its source by the divider's current in source_ohm"""
    source = np.linspace(0.62, 1.08, 921)
    node = source * divider_ohm / (divider_ohm + source_ohm)
    return {"v-sweep": source, "vin": node, "t0": np.full(source.size, 0.65),
            "t64": np.full(source.size, 1.05)}


def end_problem(drops, end_shift=0.3, response_at_end=-1.0):
    """Two corners, 63 crossings each, all on their places but n = 63 at end_shift; only the
    first tap moves n = 63, by response_at_end per LSB"""
    shape = (len(drops), 63)
    shifts = np.zeros(shape)
    shifts[:, 62] = end_shift
    response = np.zeros((shape[0] * shape[1], len(TAPS)))
    response[[row * 63 + 62 for row in range(shape[0])], 0] = response_at_end
    return shifts.ravel(), response, shape, np.array(drops)


def test_source_drop_is_the_divider_current_in_the_source():
    # 75 ohm before 25 kohm at n = 63, VIN = 1.04375 V: 3.13 mV, 0.50 LSB
    columns = sweep_columns(75.0, 25e3)
    expected = 1.04375 * (25e3 + 75.0) / 25e3 * 75.0 / 25075.0 / LSB
    assert top_taps.source_drop(columns, 63) == pytest.approx(expected, abs=2e-3)
    assert top_taps.source_drop(columns, 63) == pytest.approx(0.501, abs=5e-3)


def test_source_drop_grows_with_the_input():
    columns = sweep_columns(75.0, 25e3)
    assert top_taps.source_drop(columns, 1) < top_taps.source_drop(columns, 63)


def test_source_drop_refuses_a_sweep_that_stops_short():
    columns = {name: values[:400] for name, values in sweep_columns(75.0, 25e3).items()}
    with pytest.raises(RuntimeError, match="does not reach"):
        top_taps.source_drop(columns, 63)


def test_source_drop_refuses_a_missing_column():
    columns = sweep_columns(75.0, 25e3)
    del columns["v-sweep"]
    with pytest.raises(crossings.CrossingError):
        top_taps.source_drop(columns, 63)


def test_fit_holds_the_end_against_the_source():
    # End at 0.3 + 0.4 = 0.7 against the source on the first corner; a limit of 0.3 needs
    # n = 63 down by 0.4 LSB, so the first tap rises by 0.4 and the worst shift is 0.1
    shifts, response, shape, drops = end_problem([0.4, 0.1])
    change = top_taps.fit(TAPS, shifts, response, shape, drops, 0.3)
    assert change[0] == pytest.approx(0.4, abs=1e-3)
    assert np.allclose(change[1:], 0.0, atol=1e-6)
    worst = np.max(np.abs(shifts + response @ change))
    assert worst == pytest.approx(0.1, abs=1e-3)


def test_fit_finds_the_worst_corner_in_either_order():
    shifts, response, shape, drops = end_problem([0.1, 0.4])
    change = top_taps.fit(TAPS, shifts, response, shape, drops, 0.3)
    assert change[0] == pytest.approx(0.4, abs=1e-3)


def test_fit_follows_the_response_sign():
    # The first tap now moves n = 63 up, so it must fall
    shifts, response, shape, drops = end_problem([0.4, 0.1], response_at_end=1.0)
    change = top_taps.fit(TAPS, shifts, response, shape, drops, 0.3)
    assert change[0] == pytest.approx(-0.4, abs=1e-3)


def test_fit_centres_the_end_without_a_binding_limit():
    shifts, response, shape, drops = end_problem([0.4, 0.1])
    change = top_taps.fit(TAPS, shifts, response, shape, drops, 1.0)
    assert np.max(np.abs(shifts + response @ change)) == pytest.approx(0.0, abs=6e-3)


def test_fit_refuses_an_end_out_of_reach():
    # The tap may move MOVE_LIMIT at most, which lowers n = 63 by 2 LSB at most
    shifts, response, shape, drops = end_problem([0.4, 0.1])
    with pytest.raises(RuntimeError, match="no taps hold"):
        top_taps.fit(TAPS, shifts, response, shape, drops, 0.7 - top_taps.MOVE_LIMIT - 0.5)
