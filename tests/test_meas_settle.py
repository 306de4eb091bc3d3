import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, settle, wrdata

ROOT = Path(__file__).resolve().parents[1]
FINAL = 0.27
PROBE_PEAK = 45e-3
PEAKING = 1e-6


def logic(time, rises, falls=(), high=1.8):
    level = np.zeros_like(time)
    for start, target in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        ramp = level + (target - level) * (time - start) / 10e-9
        level = np.where(time >= start + 10e-9, target, np.where(time > start, ramp, level))
    return level


def shaped(time, start, peak):
    # cr-rc response, peak at start + PEAKING
    after = np.clip(time - start, 0, None) / PEAKING
    return peak * after * np.exp(1 - after)


def wake_record(
    path,
    ready_at=15e-6,
    enable=(5e-6,),
    enable_falls=(),
    ready_falls=(),
    tau=1e-6,
    excursion=0.6,
    drift=0.0,
    probes=(30e-6,),
    wake_gain=1.0,
    acquire_gain=1.0,
    acquire_offset=0.0,
    supply=1.8,
    enable_high=None,
    stop=35e-6,
    bumps=(),
):
    # en and ready switch in 10 ns, so each edge crosses half supply 5 ns after it starts
    time = np.unique(np.concatenate([np.arange(0, stop, 10e-9)] + [start + np.arange(0, 40e-9, 1e-9) for start in probes]))
    time = np.unique(np.round(time, 12))
    waking = np.zeros_like(time)
    after = time > enable[-1]
    waking[after] = FINAL + excursion * np.exp(-(time[after] - enable[-1]) / tau) + drift * (time[after] - 25e-6)
    for start, stop_at, value in bumps:
        waking[(time >= start) & (time < stop_at)] += value
    acquiring = np.full_like(time, FINAL + acquire_offset)
    current = np.zeros_like(time)
    for start in probes:
        current += 10e-15 / 15e-9 * np.interp(time, start + np.array([0, 5, 15, 20]) * 1e-9, [0, 1, 1, 0])
        waking += shaped(time, start + 10e-9, wake_gain * PROBE_PEAK)
        acquiring += shaped(time, start + 10e-9, acquire_gain * PROBE_PEAK)
    vectors = {
        "waking": waking,
        "acquiring": acquiring,
        "v(en)": logic(time, enable, enable_falls, supply if enable_high is None else enable_high),
        "v(ready)": logic(time, [ready_at] if ready_at else [], ready_falls, supply),
        "v(vdd)": np.full_like(time, supply),
        "i(vq)": current,
    }
    wrdata.write(path, "time", time, vectors)


def figures(directory):
    # the figures of the records that exist; a fault in any of them fails
    errors = []
    found = settle.figures(directory, errors)
    faults = [error for error in errors if "no such file" not in error]
    if faults:
        raise MeasurementError("; ".join(faults))
    return found


def settling(tau=1e-6, excursion=0.6):
    return (5e-6 + tau * np.log(excursion / 2e-3) - 5.005e-6) * 1e6


def test_wakeup_figures(tmp_path):
    wake_record(tmp_path / "wake_held.txt")
    wake_record(tmp_path / "wake_empty.txt", ready_at=17e-6, tau=1.5e-6, wake_gain=0.97)
    wake_record(tmp_path / "wake_low.txt", ready_at=16e-6, tau=0.8e-6, excursion=-1.2)
    assert figures(tmp_path) == [
        ("wake_us", pytest.approx(10.0, abs=1e-3)),
        ("settle_held_us", pytest.approx(settling(), abs=2e-3)),
        ("probe_held_ratio", pytest.approx(1.0, abs=2e-3)),
        ("baseline_held_mv", pytest.approx(0.0, abs=1e-3)),
        ("wake_empty_us", pytest.approx(12.0, abs=1e-3)),
        ("settle_empty_us", pytest.approx(settling(tau=1.5e-6), abs=3e-3)),
        ("probe_empty_ratio", pytest.approx(0.97, abs=2e-3)),
        ("baseline_empty_mv", pytest.approx(0.0, abs=1e-3)),
        ("wake_low_us", pytest.approx(11.0, abs=1e-3)),
        ("settle_low_us", pytest.approx(settling(tau=0.8e-6, excursion=1.2), abs=2e-3)),
        ("probe_low_ratio", pytest.approx(1.0, abs=2e-3)),
        ("baseline_low_mv", pytest.approx(0.0, abs=1e-3)),
    ]


@pytest.mark.parametrize("offset", [-1.5e-3, 1.5e-3])
def test_settling_is_judged_against_the_acquiring_baseline(tmp_path, offset):
    # the woken channel ends 1.5 mV from the acquiring copy, so it enters the 2 mV band early on the
    # side where the offset meets the excursion and late on the other
    wake_record(tmp_path / "wake_held.txt", acquire_offset=offset)
    settled = dict(figures(tmp_path))["settle_held_us"]
    expected = (5e-6 + 1e-6 * np.log(0.6 / (2e-3 + offset)) - 5.005e-6) * 1e6
    assert settled == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("offset", [-5e-3, 5e-3])
def test_an_offset_from_the_acquiring_baseline_fails(tmp_path, offset):
    # a woken baseline that is flat but 5 mV off the steady state never settles
    wake_record(tmp_path / "wake_held.txt", acquire_offset=offset)
    with pytest.raises(MeasurementError, match="still outside the 2 mV band"):
        figures(tmp_path)


@pytest.mark.parametrize("offset", [-5e-3, 5e-3])
def test_the_baseline_offset_is_given_where_the_wakeup_fails(tmp_path, offset):
    wake_record(tmp_path / "wake_empty.txt", acquire_offset=offset)
    errors = []
    found = dict(settle.figures(tmp_path, errors))
    assert found["baseline_empty_mv"] == pytest.approx(5.0, abs=1e-3)
    assert "wake_empty_us" not in found
    assert any("wake_empty.txt" in error and "still outside the 2 mV band" in error for error in errors)


@pytest.mark.parametrize(
    "bumps, expected",
    [
        # en rises at 5 us, so the baseline is held from 25 us to the probe's guard at 29.95 us
        ([(23e-6, 24.9e-6, 8e-3)], 0.0),
        ([(25.1e-6, 26e-6, 8e-3)], 8.0),
        ([(29.9e-6, 29.94e-6, -8e-3)], 8.0),
        ([(26e-6, 27e-6, 3e-3), (28e-6, 29e-6, -4e-3)], 4.0),
        ([(26e-6, 27e-6, -4e-3), (28e-6, 29e-6, 3e-3)], 4.0),
        ([(26e-6, 27e-6, 4e-3), (28e-6, 29e-6, -3e-3)], 4.0),
        ([(26e-6, 27e-6, -3e-3), (28e-6, 29e-6, 4e-3)], 4.0),
    ],
)
def test_baseline_offset_from_20_us_after_enable(tmp_path, bumps, expected):
    wake_record(tmp_path / "wake_low.txt", bumps=bumps)
    errors = []
    found = dict(settle.figures(tmp_path, errors))
    assert found["baseline_low_mv"] == pytest.approx(expected, abs=1e-3)


def test_a_probe_within_20_us_of_enable_leaves_no_baseline(tmp_path):
    wake_record(tmp_path / "wake_held.txt", enable=(12e-6,), ready_at=22e-6)
    with pytest.raises(MeasurementError, match="leaves no baseline"):
        figures(tmp_path)


def test_wakeup_uses_the_last_enable(tmp_path):
    wake_record(tmp_path / "wake_held.txt", enable=(1e-6, 5e-6), enable_falls=(2e-6,), ready_falls=(3e-6,))
    assert dict(figures(tmp_path))["wake_us"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("gain, passes", [(0.94, False), (0.97, True), (1.03, True), (1.06, False)])
def test_probe_within_five_percent_either_way(tmp_path, gain, passes):
    wake_record(tmp_path / "wake_held.txt", wake_gain=gain)
    if passes:
        assert dict(figures(tmp_path))["probe_held_ratio"] == pytest.approx(gain, abs=2e-3)
    else:
        with pytest.raises(MeasurementError, match=re.escape(f"({(gain - 1) * 100:+.3g} %)")):
            figures(tmp_path)


@pytest.mark.parametrize(
    "options, message",
    [
        ({"ready_at": 9e-6}, "before the output settles"),
        ({"ready_at": None}, "ready never rises"),
        ({"ready_falls": (31e-6,)}, "falls again at 31"),
        ({"ready_at": 29.8e-6}, "too late to be judged"),
        ({"enable_falls": (32e-6,)}, "en falls"),
        ({"supply": 1.98, "enable_high": 0.95}, "en never rises"),
        ({"drift": 0.5e3}, "before the output settles"),
        ({"drift": 10e3}, "still outside the 2 mV band"),
        ({"wake_gain": 0.0}, "woken channel: the output has no peak"),
        ({"acquire_gain": 0.0}, "acquiring copy: the output has no peak"),
        ({"wake_gain": 0.5}, "-50 %"),
        ({"acquire_gain": 0.2}, "cannot serve as the reference"),
        ({"probes": ()}, "no positive pulse"),
        ({"probes": (26e-6, 30e-6)}, "one probe charge expected, found 2"),
        ({"probes": (3e-6,)}, "comes before en rises"),
        ({"stop": 32e-6}, "less than 4 us of record"),
        ({"excursion": 1e-3}, "never leaves the 2 mV band"),
    ],
)
def test_wakeup_faults_fail(tmp_path, options, message):
    wake_record(tmp_path / "wake_held.txt", **options)
    with pytest.raises(MeasurementError, match=message):
        figures(tmp_path)


def test_every_fault_is_named(tmp_path):
    wake_record(tmp_path / "wake_held.txt", ready_at=9e-6, wake_gain=0.7)
    with pytest.raises(MeasurementError, match="before the output settles.*-30 %"):
        figures(tmp_path)


def test_enable_judged_against_its_own_supply(tmp_path):
    wake_record(tmp_path / "wake_held.txt", supply=1.62, enable_high=0.95)
    enable = 5e-6 + 10e-9 * 0.81 / 0.95
    assert dict(figures(tmp_path))["wake_us"] == pytest.approx((15.005e-6 - enable) * 1e6, abs=1e-4)


@pytest.mark.parametrize("failing", ["held", "empty", "low"])
def test_a_failed_start_leaves_the_others_judged(tmp_path, failing):
    for start in settle.STARTS:
        wake_record(tmp_path / f"wake_{start}.txt", ready_at=9e-6 if start == failing else 15e-6)
    errors = []
    found = dict(settle.figures(tmp_path, errors))
    assert settle.STARTS[failing] not in found
    for start, figure in settle.STARTS.items():
        if start != failing:
            assert found[figure] == pytest.approx(10.0, abs=1e-3)
    assert len(errors) == 1 and f"wake_{failing}.txt" in errors[0]


def test_wakeup_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        settle.figures(tmp_path)
    wake_record(tmp_path / "wake_held.txt")
    record = wrdata.read(tmp_path / "wake_held.txt")
    del record.vectors["acquiring"]
    wrdata.write(tmp_path / "wake_held.txt", "time", record.scale, record.vectors)
    with pytest.raises(MeasurementError, match="no column acquiring"):
        settle.figures(tmp_path)
    (tmp_path / "wake_held.txt").write_text(" time waking\n 0 0.9\n 1e-9\n")
    with pytest.raises(MeasurementError, match="fields"):
        settle.figures(tmp_path)


def run(mode, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    command = [sys.executable, "-m", "meas.settle", mode]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_line(tmp_path):
    result = run("wakeup", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    wake_record(tmp_path / "wake_held.txt")
    wake_record(tmp_path / "wake_empty.txt", wake_gain=0.5)
    result = run("wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("wake_us = 10")
    assert "wake_empty_us" not in result.stdout
    assert "wake_empty.txt" in result.stderr and "-50 %" in result.stderr

    result = run("recovery", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
