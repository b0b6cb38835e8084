import numpy as np
import pytest

from kaods import measure


def sine(f, amplitude, t_stop, phase=0.0, step=0.3e-12):
    t = np.arange(0.0, t_stop, step)
    return t, amplitude * np.sin(2 * np.pi * f * t + phase)


def test_frequency_of_known_sine():
    t, v = sine(12.05e9, 0.3, 3e-9)
    assert measure.frequency(t, v) == pytest.approx(12.05e9, rel=1e-5)
    assert measure.frequency(t, v, 1e-9, 2e-9) == pytest.approx(12.05e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    f = 1e9
    t, v = sine(f, 1.0, 3.2e-9, phase=0.5 * np.pi, step=1e-12)
    rising = measure.crossings(t, v, rising=True)
    falling = measure.crossings(t, v, rising=False)
    # cos starts at its top: it falls through zero at T/4 and rises at 3T/4
    assert falling[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert rising[0] == pytest.approx(0.75e-9, abs=1e-13)


def test_crossing_level():
    t = np.linspace(0, 1e-9, 101)
    v = t / 1e-9
    assert measure.crossings(t, v, level=0.25)[0] == pytest.approx(0.25e-9)


def test_peak_amplitude_not_peak_to_peak():
    t, v = sine(12e9, 0.4, 2e-9)
    assert measure.peak_amplitude(t, v + 0.9) == pytest.approx(0.4, rel=2e-3)


def test_startup_of_growing_sine():
    tau = 0.3e-9
    t = np.arange(0, 5e-9, 0.2e-12)
    envelope = np.minimum(1e-3 * np.exp(t / tau), 0.6)
    v = envelope * np.sin(2 * np.pi * 12e9 * t)
    expected = tau * np.log(0.9 * 0.6 / 1e-3)
    assert measure.startup_time(t, v, 0.0, 0.6) == pytest.approx(expected, abs=1 / 12e9)
    assert measure.startup_time(t, v, 1e-9, 0.6) == pytest.approx(expected - 1e-9, abs=1 / 12e9)


def test_startup_that_never_comes():
    t, v = sine(12e9, 0.1, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(t, v, 0.0, 0.6)


@pytest.mark.parametrize("values", [[-4.0, 2.5], [2.5, -4.0]])
def test_worst_picks_in_both_orders(values):
    assert measure.worst(values, "min") == -4.0
    assert measure.worst(values, "max") == 2.5
    assert values[measure.worst_index(values, "min")] == -4.0


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0], "median")


def test_print_figures_refuses_nan(capsys):
    measure.print_figures({"pout_dbm": -1.5})
    assert capsys.readouterr().out == "pout_dbm = -1.5\n"
    with pytest.raises(SystemExit):
        measure.print_figures({"pout_dbm": -1.5, "fund_rej_db": float("nan")})
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("order", [1, -1])
def test_flip_point_between_closest_trials(order):
    values = [0.25, 0.21, 0.235, 0.2425, 0.23875][::order]
    decisions = [1, 0, 0, 1, 0][::order]
    flip, gap = measure.flip_point(values, decisions)
    assert flip == pytest.approx(0.240625)
    assert gap == pytest.approx(0.00375)


def test_flip_point_refuses_one_sided_or_crossed_trials():
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.2, 0.3], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.2, 0.3], [1, 0])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.2, 0.3], [0, 2])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.2, float("nan")], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.2, 0.3], [0])
