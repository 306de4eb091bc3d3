import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, recovery, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "recovery"
FEMTO = 1e-15
BASELINE = 0.9
REST = 1.4
TAU = 0.5e-6


def shaped(time, start, peak):
    # CR-(RC)2 response with equal time constants, peaking at 2 tau after the pulse's centroid
    x = np.clip(time - start - 15e-9, 0, None) / TAU
    return peak * x**2 * np.exp(-x) / (4 * np.exp(-2))


def recovery_record(
    path,
    excursion=0.3,
    settle_tau=40e-6,
    shift=0.5e-3,
    csa_offset=2e-3,
    probe_gain=1.0,
    csa_tau=None,
    pulses=((5e-6, 10 * FEMTO), (30e-6, 2000 * FEMTO), (530e-6, 10 * FEMTO)),
    stop=536e-6,
):
    # the hit moves the shaper baseline by excursion and lets it relax to BASELINE + shift with one time
    # constant; the csa output comes back to REST + csa_offset; the probe peaks probe_gain times the reference
    time = np.arange(0, stop, 0.5e-6)
    for start, _ in pulses:
        time = np.concatenate((time, start + np.arange(-100e-9, 4e-6, 5e-9)))
    time = np.unique(np.round(time, 11))
    current = np.zeros_like(time)
    output = np.full_like(time, BASELINE)
    csa = np.full_like(time, REST)
    hits = [start for start, charge in pulses if charge > 100 * FEMTO]
    for start, charge in pulses:
        current += charge / 25e-9 * np.interp(time, start + np.array([0, 5, 25, 30]) * 1e-9, [0, 1, 1, 0])
    for hit in hits:
        after = time > hit + 15e-9
        output[after] += shift + excursion * np.exp(-(time[after] - hit - 15e-9) / settle_tau)
        csa[after] += csa_offset - 0.6 * np.exp(-(time[after] - hit - 15e-9) / (csa_tau or settle_tau))
    small = [start for start, charge in pulses if charge <= 100 * FEMTO]
    for index, start in enumerate(small):
        output += shaped(time, start, 0.05 * (probe_gain if index == len(small) - 1 else 1.0))
    wrdata.write(path, "time", time, {"v(out)": output, "i(vq)": current, "csa": csa})


def figures(directory):
    return dict(recovery.figures(directory))


@pytest.mark.parametrize("excursion", [0.3, -0.12])
def test_settling_time_of_a_known_excursion(tmp_path, excursion):
    recovery_record(tmp_path / "recovery.txt", excursion=excursion)
    result = figures(tmp_path)
    assert result["settle_us"] == pytest.approx(40 * np.log(abs(excursion) / 2e-3), rel=2e-3)
    assert result["csa_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["probe_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["reference_peak_mv"] == pytest.approx(50.0, rel=2e-3)
    assert result["hit_charge_pc"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("gain, error", [(1.04, 4.0), (0.97, -3.0)])
def test_probe_error_has_its_sign(tmp_path, gain, error):
    recovery_record(tmp_path / "recovery.txt", probe_gain=gain)
    assert figures(tmp_path)["probe_error_pct"] == pytest.approx(error, abs=0.02)


@pytest.mark.parametrize("gain", [1.06, 0.94])
def test_a_probe_off_by_more_than_five_percent_fails(tmp_path, gain):
    recovery_record(tmp_path / "recovery.txt", probe_gain=gain)
    with pytest.raises(MeasurementError, match="probe peaks"):
        recovery.figures(tmp_path)


@pytest.mark.parametrize("offset", [25e-3, -25e-3])
def test_a_csa_output_away_from_rest_fails(tmp_path, offset):
    recovery_record(tmp_path / "recovery.txt", csa_offset=offset)
    with pytest.raises(MeasurementError, match="from its rest"):
        recovery.figures(tmp_path)


def test_an_output_still_moving_before_the_probe_fails(tmp_path):
    recovery_record(tmp_path / "recovery.txt", excursion=0.6, settle_tau=300e-6, csa_tau=40e-6)
    with pytest.raises(MeasurementError, match="last leaves the band"):
        recovery.figures(tmp_path)


@pytest.mark.parametrize(
    "pulses, message",
    [
        (((5e-6, 10 * FEMTO), (30e-6, 2000 * FEMTO)), "three pulses expected"),
        (((5e-6, 2000 * FEMTO), (30e-6, 10 * FEMTO), (530e-6, 10 * FEMTO)), "not the largest"),
        (((5e-6, 10 * FEMTO), (30e-6, 2000 * FEMTO), (530e-6, 12 * FEMTO)), "must match"),
        (((5e-6, 10 * FEMTO), (7e-6, 2000 * FEMTO), (530e-6, 10 * FEMTO)), "less than 4 us after"),
    ],
)
def test_a_record_without_its_three_charges_fails(tmp_path, pulses, message):
    recovery_record(tmp_path / "recovery.txt", pulses=pulses)
    with pytest.raises(MeasurementError, match=message):
        recovery.figures(tmp_path)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no file matches"):
        recovery.figures(tmp_path)
    recovery_record(tmp_path / "recovery.txt")
    text = (tmp_path / "recovery.txt").read_text().replace(" csa ", " ck  ", 1)
    (tmp_path / "recovery.txt").write_text(text)
    with pytest.raises(MeasurementError, match="no column csa"):
        recovery.figures(tmp_path)
    with pytest.raises(MeasurementError, match="is not a number"):
        recovery.figures(CASES / "garbled")


def test_committed_case_gives_its_known_answer():
    result = figures(CASES / "settled")
    assert result["settle_us"] == pytest.approx(40 * np.log(0.3 / 2e-3), rel=2e-3)
    assert result["csa_offset_mv"] == pytest.approx(2.0, abs=0.01)


def run_cli(directory):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, "-m", "meas.recovery"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_command_line_prints_figures_or_fails():
    result = run_cli(CASES / "settled")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("settle_us = 200.")
    result = run_cli(None)
    assert result.returncode == 1 and not result.stdout
    result = run_cli(CASES / "garbled")
    assert result.returncode == 1 and not result.stdout
