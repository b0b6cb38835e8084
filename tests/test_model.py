import json
import math
from pathlib import Path

import numpy as np
import pytest

from kaods import model, model_records

VTUNE = np.round(np.arange(0.2, 0.91, 0.1), 2)


def curves_with(centres, slope=-1.0e9, amp=1.0):
    """Eight straight bands falling 1 GHz a volt, each centred at 0.55 V."""
    f_out = np.array([[centre + slope * (v - 0.55) for v in VTUNE] for centre in centres])
    return model.TuningCurves(VTUNE, f_out, np.full(f_out.shape, amp))


# tuning curves


def test_frequency_is_interpolated_piecewise():
    f_out = np.tile(np.linspace(25e9, 23e9, len(VTUNE)), (8, 1))
    # an S-shaped kink at 0.5 V that a straight line through the ends would miss
    f_out[:, 3] = 24.5e9
    curves = model.TuningCurves(VTUNE, f_out, np.ones(f_out.shape))
    assert curves.frequency(0, 0.45) == pytest.approx((f_out[0, 2] + 24.5e9) / 2)
    assert curves.frequency(0, 0.5, shift=10e6) == pytest.approx(24.51e9)


def test_vtune_outside_curves_fails():
    curves = curves_with([24.1e9] * 8)
    with pytest.raises(model.ModelError, match="vtune"):
        curves.frequency(0, 0.95)


def test_margin_of_a_band():
    curves = curves_with([24.125e9] * 8)
    # 24.475 down to 23.775 GHz: 225 MHz below 24.00 and 225 MHz above 24.25
    assert curves.margin(0) / 1e6 == pytest.approx(225)
    assert curves.margin(0, shift=100e6) / 1e6 == pytest.approx(125)


def test_tuning_range_spans_the_whole_curve():
    curves = curves_with([24.125e9] * 8)
    # 700 MHz about 24.125 GHz
    assert curves.tuning_range(3) == pytest.approx(0.7e9 / 24.125e9)
    # a curve that turns back inside the range is read end to end of its span
    f_out = np.tile(np.linspace(25e9, 23e9, len(VTUNE)), (8, 1))
    f_out[5, 0] = 24.9e9
    f_out[5, 1] = 25.2e9
    turned = model.TuningCurves(VTUNE, f_out, np.ones(f_out.shape))
    assert turned.tuning_range(5) == pytest.approx(2.2e9 / 24.1e9)


def test_garbled_curves_fail():
    f_out = np.full((8, len(VTUNE)), 24e9)
    f_out[2, 4] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.TuningCurves(VTUNE, f_out, np.ones(f_out.shape))
    with pytest.raises(model.ModelError, match="8 bands"):
        model.TuningCurves(VTUNE, f_out[:7], np.ones((7, len(VTUNE))))


@pytest.mark.parametrize("better, worse", [(2, 5), (5, 2)])
def test_band_with_most_margin_either_way(better, worse):
    centres = [30e9] * 8
    centres[better] = 24.125e9
    centres[worse] = 24.4e9
    assert model.best_band(curves_with(centres)) == better


def test_no_band_holds_the_target():
    with pytest.raises(model.ModelError, match="no band"):
        model.best_band(curves_with([30e9] * 8))


# swing and tail


def test_swing_shift_slope_and_sign():
    amps = [0.4, 0.5, 0.6]
    # 0.5 MHz per mV, faster at a larger swing
    freqs = [24.0e9, 24.05e9, 24.1e9]
    slope = model.fit_swing_shift(amps, freqs)
    assert slope / 1e9 == pytest.approx(0.5)
    assert model.fit_swing_shift(amps, freqs[::-1]) / 1e9 == pytest.approx(-0.5)


def test_tail_amplitude_scales_with_the_code_15_amplitude():
    tail = model.TailAmplitude(np.linspace(0.3, 1.05, 16), reference_v=1.0)
    assert tail.at(15) == pytest.approx(1.05)
    assert tail.at(0, scale_v=0.5) == pytest.approx(0.15)
    with pytest.raises(model.ModelError):
        tail.at(16)


def test_smallest_step_sees_a_falling_code():
    amps = np.linspace(0.3, 1.05, 16)
    assert model.TailAmplitude(amps, 1.0).smallest_step() == pytest.approx(0.05)
    # bit 3 at weight 4: code 8 lands at code 4's amplitude
    slipped = np.concatenate((amps[:8], amps[4:12]))
    assert model.TailAmplitude(slipped, 1.0).smallest_step() == pytest.approx(-0.15)


def test_largest_step_against_the_lower_code():
    amps = np.linspace(0.3, 1.05, 16)
    assert model.TailAmplitude(amps, 1.0).largest_step() == pytest.approx(0.05 / 0.3)
    # a fall counts as much as a rise
    slipped = np.concatenate((amps[:8], amps[4:12]))
    assert model.TailAmplitude(slipped, 1.0).largest_step() == pytest.approx(0.15 / amps[7])


def test_garbled_tail_fails():
    with pytest.raises(model.ModelError):
        model.TailAmplitude(np.linspace(0.3, 1.0, 15), 1.0)
    amps = np.linspace(0.3, 1.0, 16)
    amps[3] = np.nan
    with pytest.raises(model.ModelError):
        model.TailAmplitude(amps, 1.0)


# detector


def test_trip_between_two_codes():
    amps = [0.40, 0.50, 0.60]
    overdrive = [-0.02, -0.01, 0.03]
    assert model.detector_trip(amps, overdrive) == pytest.approx(0.525)
    assert model.detector_trip(amps[::-1], overdrive[::-1]) == pytest.approx(0.525)


def test_trip_below_every_code_is_extended():
    # 0.1 V of overdrive a volt, crossing at 0.35 V below the lowest code
    assert model.detector_trip([0.4, 0.5, 0.6, 0.7], [0.005, 0.015, 0.025, 0.035]) == pytest.approx(0.35)


def test_trip_outside_the_codes_fails():
    with pytest.raises(model.ModelError, match="never crosses"):
        model.detector_trip([0.4, 0.5, 0.6], [0.1, 0.11, 0.12])
    with pytest.raises(model.ModelError, match="does not rise"):
        model.detector_trip([0.4, 0.5, 0.6], [-0.01, 0.01, -0.02])
    with pytest.raises(model.ModelError, match="not finite"):
        model.detector_trip([0.4, 0.5, 0.6], [-0.01, np.nan, 0.02])


@pytest.mark.parametrize("before, after", [(0.30, 0.40), (0.40, 0.30)])
def test_step_response_fit(before, after):
    t = np.arange(0, 5e-9, 1e-12)
    delay, tau, at = 0.2e-9, 0.5e-9, 1e-9
    x = np.where(t <= at + delay, before, after + (before - after) * np.exp(-(t - at - delay) / tau))
    found_delay, found_tau = model.fit_step_response(t, x, at, before, after)
    assert found_delay == pytest.approx(delay, abs=5e-12)
    assert found_tau == pytest.approx(tau, rel=0.01)
    # and detected_amplitude gives back the waveform from the fit
    assert model.detected_amplitude(before, after, 1.0, found_tau * 1e9, found_delay * 1e9) == pytest.approx(
        after + (before - after) * math.exp(-0.8 / 0.5), abs=1e-3)


def test_step_that_never_settles_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(model.ModelError, match="never reaches"):
        model.fit_step_response(t, np.full(t.shape, 0.3), 0.5e-9, 0.3, 0.4)


@pytest.mark.parametrize("steps", [[(0.1, 0.3), (0.0, 0.5)], [(0.0, 0.5), (0.1, 0.3)]])
def test_slower_step_either_order(steps):
    assert model.slower_step(steps) == (0.0, 0.5)


# conversion and the whole model


def test_conversion_is_read_in_db_and_refuses_outside():
    conversion = model.Conversion([0.6, 0.4], [2.0, 0.0])
    assert conversion.pout(0.5) == pytest.approx(1.0)
    with pytest.raises(model.ModelError, match="drive"):
        conversion.pout(0.7)


def whole_model(trip_v=0.45):
    centres = [30e9] * 8
    centres[4] = 24.125e9
    curves = curves_with(centres)
    amps = np.linspace(0.3, 1.05, 16)
    tail = model.TailAmplitude(amps, reference_v=1.0)
    # 0.5 MHz per mV of swing
    shift = 0.5e9 * amps
    return model.Model(curves, tail, trip_v, shift, model.Conversion([0.2, 1.2], [-5.0, 5.0]))


def test_prediction_of_a_known_case():
    predicted = whole_model().predict()
    # code 3 (0.45 V) is the lowest that clears, so code 4 at 0.50 V; it runs
    # 275 MHz below code 15's curve (1.05 V), so Vtune moves 0.275 V down from 0.55 V
    assert (predicted.band, predicted.code, predicted.fail) == (4, 4, False)
    assert predicted.vco_amp_v == pytest.approx(0.5)
    assert predicted.vtune_v == pytest.approx(0.275, abs=1e-3)
    assert predicted.f_out_ghz == pytest.approx(24.125, abs=1e-3)
    assert predicted.pout_dbm == pytest.approx(-2.0)
    assert predicted.band_margin_mhz == pytest.approx(225 - 275)


def test_prediction_when_no_code_clears():
    predicted = whole_model(trip_v=2.0).predict()
    assert (predicted.code, predicted.fail) == (15, True)


# records


def record(corner, **changes):
    found = {"corner": corner, "amplitude": {"amp_v": list(np.linspace(0.3, 1.05, 16))},
             "trip_v": 0.48, "tau_ns": 0.4, "delay_ns": 0.1}
    found.update(changes)
    return found


def test_search_table_from_records(tmp_path):
    for corner in model_records.CORNERS:
        (tmp_path / f"{corner}.json").write_text(json.dumps(record(corner)))
    table = model_records.search_table("M9", tmp_path)
    assert list(table) == ["generator", "run", "source", "corners"]
    assert set(table["corners"]) == set(model_records.CORNERS)
    assert table["corners"]["ss_hot"]["trip_v"] == 0.48
    assert len(table["corners"]["tt"]["amp_v"]) == 16


@pytest.mark.parametrize("changes", [{"trip_v": "x"}, {"tau_ns": -1.0}, {"amplitude": {"amp_v": [0.5] * 15}},
                                     {"failure": "model: ngspice stopped"}])
def test_garbled_record_fails(tmp_path, changes):
    for corner in model_records.CORNERS:
        (tmp_path / f"{corner}.json").write_text(json.dumps(record(corner, **(changes if corner == "ss_cold"
                                                                               else {}))))
    with pytest.raises(model_records.RecordError, match="ss_cold"):
        model_records.search_table("M9", tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model_records.RecordError, match="no record"):
        model_records.search_table("M9", tmp_path)


def test_committed_search_table_reads():
    table = json.loads((Path(__file__).parent / "cases" / "search_params.json").read_text())
    assert list(table)[:3] == ["generator", "run", "source"]
    for corner in model_records.CORNERS:
        found = table["corners"][corner]
        entry = model_records.corner_table(dict(found, corner=corner, amplitude={"amp_v": found["amp_v"]}))
        assert np.all(np.diff(entry["amp_v"]) > 0)
