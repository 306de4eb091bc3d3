import argparse
import sys

import numpy as np

from meas import MeasurementError, cli, wrdata
from meas.waveform import BASELINE_GUARD, PEAK_WINDOW, find_pulses, last_excursion, mean_between, measure_peaks

BAND = 2e-3
FINAL_SPAN = 20e-6
REST_SPAN = 2e-6
REST_LIMIT = 20e-3
PEAK_LIMIT = 0.05
CHARGE_MATCH = 0.01


def split(pulses, name):
    if len(pulses) != 3:
        raise MeasurementError(f"{name}: three pulses expected (reference, hit, probe), found {len(pulses)}")
    reference, hit, probe = pulses
    if hit.charge <= max(reference.charge, probe.charge):
        raise MeasurementError(f"{name}: the middle pulse ({hit.charge:.4g} C) is not the largest, so it is not a hit")
    if abs(probe.charge / reference.charge - 1) > CHARGE_MATCH:
        raise MeasurementError(
            f"{name}: the probe carries {probe.charge:.4g} C and the reference {reference.charge:.4g} C; "
            "they must match to compare their peaks"
        )
    if hit.start - reference.centroid < PEAK_WINDOW:
        raise MeasurementError(f"{name}: the hit comes less than {PEAK_WINDOW * 1e6:g} us after the reference pulse")
    return reference, hit, probe


def figures(directory, pattern="recovery.txt"):
    path = cli.matching_files(directory, pattern)
    if len(path) != 1:
        raise MeasurementError(f"one record expected for {pattern}, found {len(path)}")
    record = wrdata.read(path[0])
    name = record.path.name
    time = record.require_scale("time")
    output = record.real("v(out)")
    csa = record.real("csa")
    try:
        pulses = find_pulses(time, record.real("i(vq)"))
        reference, hit, probe = split(pulses, name)
        measure_peaks(time, output, [reference])
        measure_peaks(time, output, [probe])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None

    # csa output back at its rest
    rest_end = reference.start - BASELINE_GUARD
    if rest_end - time[0] < REST_SPAN:
        raise MeasurementError(f"{name}: less than {REST_SPAN * 1e6:g} us of rest before the reference pulse")
    rest = mean_between(time, csa, rest_end - REST_SPAN, rest_end)
    probe_end = probe.start - BASELINE_GUARD
    before_probe = mean_between(time, csa, probe_end - REST_SPAN, probe_end)
    offset = before_probe - rest
    if abs(offset) > REST_LIMIT:
        raise MeasurementError(
            f"{name}: the csa output sits {offset * 1e3:.4g} mV from its rest of {rest:.4g} V "
            f"before the probe, beyond {REST_LIMIT * 1e3:g} mV"
        )

    # probe converts as the reference did
    error = probe.peak / reference.peak - 1
    if abs(error) > PEAK_LIMIT:
        raise MeasurementError(
            f"{name}: the probe peaks at {probe.peak * 1e3:.4g} mV against the reference's "
            f"{reference.peak * 1e3:.4g} mV, {error * 100:+.3g} %"
        )

    # shaper baseline after the hit
    final_start = probe_end - FINAL_SPAN
    if final_start <= hit.stop:
        raise MeasurementError(f"{name}: less than {FINAL_SPAN * 1e6:g} us between the hit and the probe")
    final = mean_between(time, output, final_start, probe_end)
    before = time < probe_end
    settled = last_excursion(time[before], output[before], final, BAND, hit.centroid)
    if settled is None:
        raise MeasurementError(f"{name}: the output never leaves the {BAND * 1e3:g} mV band after the hit")
    if settled > final_start:
        raise MeasurementError(
            f"{name}: the output last leaves the band at {settled * 1e6:.6g} us, within the "
            f"{FINAL_SPAN * 1e6:g} us before the probe that give its final value"
        )
    return [
        ("settle_us", (settled - hit.centroid) * 1e6),
        ("csa_offset_mv", offset * 1e3),
        ("probe_error_pct", error * 100),
        ("reference_peak_mv", reference.peak * 1e3),
        ("hit_charge_pc", hit.charge * 1e12),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.recovery", description="baseline settling and conversion after a large hit"
    )
    parser.add_argument("--glob", default="recovery.txt", help="record in SIGNOFF_DIR (default recovery.txt)")
    arguments = parser.parse_args(argv)
    return cli.run(parser.prog, lambda: figures(cli.run_directory(), arguments.glob))


if __name__ == "__main__":
    sys.exit(main())
