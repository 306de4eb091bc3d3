import argparse
import dataclasses
import sys

import numpy as np

from meas import MeasurementError, cli, wrdata
from meas.waveform import BASELINE_GUARD, BASELINE_SPAN, edges, find_pulses, last_excursion, measure_peaks

BAND = 2e-3
PROBE_TOLERANCE = 0.05
LEAST_PROBE_PEAK = 10e-3
# the baseline is held from this long after en up to the probe
HOLD_FROM = 20e-6
STARTS = {"held": "wake_us", "empty": "wake_empty_us", "low": "wake_low_us"}


@dataclasses.dataclass
class Wakeup:
    enable: float
    settled: float
    ready: float
    probe_ratio: float


@dataclasses.dataclass
class Start:
    # what one waking channel's record gives, and every fault found in it
    baseline_offset: float
    wakeup: Wakeup | None
    faults: list


def baseline_offset(time, waking, final, enable, probe_start, name):
    # the largest distance from the steady state between HOLD_FROM after en and the probe
    start = enable + HOLD_FROM
    stop = probe_start - BASELINE_GUARD
    if stop <= start:
        raise MeasurementError(
            f"{name}: the probe at {probe_start * 1e6:.6g} us leaves no baseline from "
            f"{HOLD_FROM * 1e6:g} us after en rises at {enable * 1e6:.6g} us"
        )
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, waking)
    return float(np.max(np.abs(np.concatenate((ends, waking[inside])) - final)))


def read_start(record):
    time = record.require_scale("time")
    waking = record.real("waking")
    acquiring = record.real("acquiring")
    half_supply = record.real("v(vdd)") / 2
    en_rises, en_falls = edges(time, record.real("v(en)") - half_supply)
    ready_rises, ready_falls = edges(time, record.real("v(ready)") - half_supply)
    current = record.real("i(vq)")
    name = record.path.name

    # last enable
    if not en_rises.size:
        raise MeasurementError(f"{name}: en never rises")
    enable = en_rises[-1]
    if en_falls.size and en_falls[-1] > enable:
        raise MeasurementError(f"{name}: en falls at {en_falls[-1] * 1e6:.6g} us after its last rise")

    # one probe charge after enable, seen by both channels
    try:
        probes = find_pulses(time, current)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    if len(probes) != 1:
        raise MeasurementError(f"{name}: one probe charge expected, found {len(probes)}")
    if probes[0].start <= enable:
        raise MeasurementError(f"{name}: the probe at {probes[0].centroid * 1e6:.6g} us comes before en rises")
    peaks = {}
    for channel, output in (("woken channel", waking), ("acquiring copy", acquiring)):
        try:
            (peaks[channel],) = measure_peaks(time, output, [dataclasses.replace(probes[0])])
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {channel}: {error}") from None
    wake_probe, acquire_probe = peaks["woken channel"], peaks["acquiring copy"]

    # the final value is the steady state, which the acquiring copy holds; the woken channel's own
    # baseline would pass an offset that only the slow loop removes, over milliseconds
    final = acquire_probe.baseline
    final_start = probes[0].start - BASELINE_GUARD - BASELINE_SPAN
    offset = baseline_offset(time, waking, final, enable, probes[0].start, name)
    before = time <= probes[0].start - BASELINE_GUARD
    settled = last_excursion(time[before], waking[before], final, BAND, enable)
    if settled is None:
        raise MeasurementError(
            f"{name}: the output never leaves the {BAND * 1e3:g} mV band after en rises at {enable * 1e6:.6g} us"
        )
    later_rises = ready_rises[ready_rises > enable]
    if not later_rises.size:
        raise MeasurementError(f"{name}: ready never rises after en rises at {enable * 1e6:.6g} us")
    ready = later_rises[0]
    later_falls = ready_falls[ready_falls > ready]
    if acquire_probe.peak < LEAST_PROBE_PEAK:
        raise MeasurementError(
            f"{name}: the acquiring copy's probe peak is {acquire_probe.peak * 1e3:.4g} mV, "
            f"under {LEAST_PROBE_PEAK * 1e3:g} mV, so it cannot serve as the reference"
        )
    ratio = wake_probe.peak / acquire_probe.peak

    # every fault is named, since one often hides behind another
    faults = []
    if settled >= final_start:
        faults.append(
            f"the output is still outside the {BAND * 1e3:g} mV band at {settled * 1e6:.6g} us, "
            f"within {BASELINE_SPAN * 1e6:g} us of the probe"
        )
    if ready < settled:
        faults.append(
            f"ready rises at {ready * 1e6:.6g} us, before the output settles at {settled * 1e6:.6g} us "
            f"(en rose at {enable * 1e6:.6g} us)"
        )
    elif ready >= final_start:
        faults.append(f"ready rises at {ready * 1e6:.6g} us, too late to be judged before the probe")
    if later_falls.size:
        faults.append(f"ready rises at {ready * 1e6:.6g} us and falls again at {later_falls[0] * 1e6:.6g} us")

    # a railed csa also gives a flat baseline, so the woken channel must convert as the acquiring one does
    if abs(ratio - 1) > PROBE_TOLERANCE:
        faults.append(
            f"the probe peaks at {wake_probe.peak * 1e3:.4g} mV in the woken channel and "
            f"{acquire_probe.peak * 1e3:.4g} mV in the acquiring one ({(ratio - 1) * 100:+.3g} %)"
        )
    return Start(offset, None if faults else Wakeup(enable, settled, ready, ratio), faults)


def wakeup_times(record):
    start = read_start(record)
    if start.faults:
        raise MeasurementError(f"{record.path.name}: " + "; ".join(start.faults))
    return start.wakeup


def wakeup(directory, errors):
    found = []
    for start, figure in STARTS.items():
        path = directory / f"wake_{start}.txt"
        try:
            result = read_start(wrdata.read(path))
        except MeasurementError as error:
            errors.append(str(error))
            continue
        if result.faults:
            errors.append(f"{path.name}: " + "; ".join(result.faults))
        else:
            times = result.wakeup
            found += [
                (figure, (times.ready - times.enable) * 1e6),
                (f"settle_{start}_us", (times.settled - times.enable) * 1e6),
                (f"probe_{start}_ratio", times.probe_ratio),
            ]
        # the baseline figure stands beside the wake-up's faults; a record without en, ready or its probe gives none
        found.append((f"baseline_{start}_mv", result.baseline_offset * 1e3))
    if not found:
        raise MeasurementError("; ".join(errors))
    return found


def figures(directory, errors=None):
    return wakeup(directory, [] if errors is None else errors)


def measure(program, directory):
    # each start gives its own figures, so a start that fails leaves the other one judged
    errors = []
    found = figures(directory, errors)
    for error in errors:
        print(f"{program}: error: {error}", file=sys.stderr)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.settle", description="wake-up from enable to a settled, converting channel")
    parser.add_argument("mode", choices=["wakeup"])
    parser.parse_args(argv)
    return cli.run(parser.prog, lambda: measure(parser.prog, cli.run_directory()))


if __name__ == "__main__":
    sys.exit(main())
