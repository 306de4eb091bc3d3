import numpy as np
import pytest

from meas import MeasurementError
from meas.agree import (discharge_threshold, excursion, fall_time, fit_cv, fit_shaper, logistic, return_rate,
                        shaper_model, tagged, worst_ratio, DISCHARGE_SLOPE)


def test_cv_fit_recovers_a_known_curve():
    vgs = np.linspace(-0.4, 0.9, 300)
    curve = fit_cv(vgs, logistic(vgs, 70e-15, 9.6e-12, 0.57, 0.095))
    assert curve["c_ov"] == pytest.approx(70e-15, rel=0.02)
    assert curve["c_inv"] == pytest.approx(9.6e-12, rel=0.02)
    assert curve["v_k"] == pytest.approx(0.57, abs=0.005)
    assert curve["s_k"] == pytest.approx(0.095, rel=0.02)


def test_cv_fit_refuses_a_flat_or_garbled_record():
    vgs = np.linspace(-0.4, 0.9, 50)
    with pytest.raises(MeasurementError):
        fit_cv(vgs, np.full(50, 1e-13))
    broken = logistic(vgs, 70e-15, 9.6e-12, 0.57, 0.095)
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        fit_cv(vgs, broken)
    with pytest.raises(MeasurementError):
        fit_cv(vgs[:5], broken[:5])


def csa_step(time, t0, rest, height, rise, decay):
    moment = np.clip(time - t0, 0, None)
    return rest + height * (1 - np.exp(-moment / rise)) * np.exp(-moment / decay)


def test_excursion_reads_height_and_return():
    time = np.linspace(0, 41e-6, 8201)
    output = csa_step(time, 1e-6, 1.4, -12e-3, 0.2e-6, 40e-6)
    height, moment, tau = excursion(time, output, 1e-6, 1.4)
    assert height == pytest.approx(-12e-3 * np.exp(-1.2e-6 / 40e-6), rel=0.03)
    assert tau == pytest.approx(40e-6, rel=0.05)
    assert 1e-6 < moment < 3e-6


def test_excursion_refuses_a_still_output():
    time = np.linspace(0, 41e-6, 8201)
    with pytest.raises(MeasurementError):
        excursion(time, np.full(time.size, 1.4), 1e-6, 1.4)


def test_fall_time_of_a_ramp_either_way():
    time = np.linspace(0, 2e-6, 2001)
    falling = np.interp(time, [0, 1e-6, 1.1e-6, 2e-6], [1.0, 1.0, 0.0, 0.0])
    assert fall_time(time, falling, 1e-6, 0.0) == pytest.approx(80e-9, rel=0.03)
    rising = 1 - falling
    assert fall_time(time, rising, 1e-6, 1.0) == pytest.approx(80e-9, rel=0.03)
    slower = np.interp(time, [0, 1e-6, 1.2e-6, 2e-6], [1.0, 1.0, 0.0, 0.0])
    assert fall_time(time, slower, 1e-6, 0.0) == pytest.approx(160e-9, rel=0.03)


def test_return_rate_reads_the_slope_after_the_lowest_point():
    time = np.linspace(0, 6e-6, 3001)
    output = np.where(time < 1.2e-6, 1.4 - 0.8 * np.clip(time - 1e-6, 0, None) / 0.2e-6, 0.6 + 7e3 * (time - 1.2e-6))
    lowest, level, slope = return_rate(time, output, 1e-6)
    assert lowest == pytest.approx(0.6, abs=1e-3)
    assert slope == pytest.approx(7e3, rel=0.01)
    assert level == pytest.approx(0.6 + 7e3 * 2e-6, abs=1e-3)


def test_discharge_threshold_inverts_the_pair():
    full = 60e-9
    for error in (0.30, 0.40):
        current = full / (1 + np.exp(-(error - 0.35) / DISCHARGE_SLOPE))
        assert discharge_threshold(error, current, full) == pytest.approx(0.35, abs=1e-6)


def test_shaper_fit_recovers_gain_poles_and_slew():
    time = np.arange(0, 31e-6, 4e-9)
    step = np.interp(time, [0, 1e-6, 1.02e-6, 4e-6, 4.02e-6, 31e-6], [0, 0, -5e-3, -5e-3, 0, 0])
    small = csa_step(time, 9e-6, 0.0, -12e-3, 0.4e-6, 40e-6)
    middle = csa_step(time, 18e-6, 0.0, -10e-3, 0.1e-6, 40e-6)
    large = csa_step(time, 26e-6, 0.0, -0.8, 0.03e-6, 40e-6)
    drive = np.select([time < 8.5e-6, time < 17.5e-6, time < 25.5e-6], [step, small, middle], large)
    output = 0.27 + shaper_model(time, drive, 3.0, 0.3e-6, 0.15e-6, 0.7, 3e6)
    shaper = fit_shaper(time, output, drive, 25e-6)
    # gain and the differentiator trade against each other for these inputs, so the response is judged
    fitted = 0.27 + shaper_model(time, drive, shaper["gain"], shaper["tau_d"], shaper["tau_0"], shaper["q_factor"],
                                 shaper["slew_rate"])
    small = time < 25e-6
    assert np.max(np.abs(fitted - output)[small]) < 0.01 * np.max(output[small] - 0.27)
    assert np.max(fitted[~small]) == pytest.approx(np.max(output[~small]), rel=0.01)
    assert shaper["gain"] * shaper["tau_d"] == pytest.approx(0.9e-6, rel=0.05)
    assert shaper["slew_rate"] == pytest.approx(3e6, rel=0.25)
    assert shaper["baseline"] == pytest.approx(0.27, abs=1e-4)


def test_shaper_fit_sees_a_halved_gain():
    time = np.arange(0, 31e-6, 4e-9)
    step = np.interp(time, [0, 1e-6, 1.02e-6, 4e-6, 4.02e-6, 31e-6], [0, 0, -5e-3, -5e-3, 0, 0])
    large = csa_step(time, 26e-6, 0.0, -0.8, 0.03e-6, 40e-6)
    drive = np.where(time < 25.5e-6, step, large)
    full = fit_shaper(time, 0.27 + shaper_model(time, drive, 3.0, 0.3e-6, 0.15e-6, 0.7, 3e6), drive, 25e-6)
    half = fit_shaper(time, 0.27 + shaper_model(time, drive, 1.5, 0.3e-6, 0.15e-6, 0.7, 3e6), drive, 25e-6)
    assert half["gain"] * half["tau_d"] == pytest.approx(0.5 * full["gain"] * full["tau_d"], rel=0.05)


def test_shaper_fit_refuses_a_dead_shaper():
    time = np.arange(0, 31e-6, 4e-9)
    drive = csa_step(time, 1e-6, 0.0, -12e-3, 0.4e-6, 1e-3)
    with pytest.raises(MeasurementError):
        fit_shaper(time, np.full(time.size, 0.27), drive, 25e-6)


def test_worst_ratio_in_both_orders():
    model = [10e-3, 100e-3, 0.5e-3]
    transistors = [10.5e-3, 90e-3, 1.0e-3]
    assert worst_ratio(model, transistors) == (pytest.approx(2.0), 1)
    assert worst_ratio(transistors, model) == (pytest.approx(2.0), 1)
    assert worst_ratio([0.5e-3], [1.0e-3]) == (pytest.approx(0.5), 0)
    assert worst_ratio([100e-3, 10e-3], [90e-3, 10.5e-3]) == (pytest.approx(2.0), 0)


def test_worst_ratio_refuses_unmatched_or_garbled_peaks():
    with pytest.raises(MeasurementError):
        worst_ratio([1e-3, 2e-3], [1e-3])
    with pytest.raises(MeasurementError):
        worst_ratio([np.nan], [1e-3])
    with pytest.raises(MeasurementError):
        worst_ratio([], [])


def test_tagged_lines():
    output = "noise\nagree_op 1.34 1.42 1.8\n"
    assert tagged(output, "agree_op", 3) == [1.34, 1.42, 1.8]
    with pytest.raises(MeasurementError):
        tagged(output, "agree_cgg", 1)
    with pytest.raises(MeasurementError):
        tagged(output, "agree_op", 2)
    with pytest.raises(MeasurementError):
        tagged("agree_op 1.34 x 1.8", "agree_op", 3)
