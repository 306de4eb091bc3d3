"""Long records of the Verilog-A channel with the parameters that agree fitted: transfer and a pulse train."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasurementError, cli, wrdata  # noqa: E402
from meas.agree import charge_loop, model_channel, simulate  # noqa: E402
from meas.waveform import pulses_of  # noqa: E402

FEMTO = 1e-15
CHARGES = np.geomspace(0.5e-15, 2e-12, 200)
LEAST_SLOPE = 0.1  # mV/fC, the bar of the monotonic row
TRAIN_START = 10e-6
TRAIN_PERIOD = 100e-6
TRAIN_PULSES = 20
TRAINS = {"uniform": (20e-15, 20e-15), "mixed": (2e-12, 2e-15)}
BASELINE_BAND = 2e-3
SHOWN = 3

DECK = """model {name}: the verilog-a channel with the parameters fitted by agree
.param vdd={vdd} ileak=1n q=1f qa=1f qb=1f t0=1u
{channel}
* neighbouring charges differ by 4 %, which the default reltol's error would show in their slope
.option reltol=1e-5
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""

TRAIN = """alterparam qa = {first}
alterparam qb = {second}
reset
tran 10n {stop}
wrdata train_{name}.txt v(out) i(vq)
destroy all"""


def fitted_model(agree_folder):
    """The model line and supply of the agree run's model deck, and the model it compiled."""
    deck = (agree_folder / "model.sp").read_text() if (agree_folder / "model.sp").is_file() else ""
    model = re.search(r"(?m)^\.model channel rappel_channel .*$", deck)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", deck)
    osdi = agree_folder / "rappel_channel.osdi"
    if not (model and vdd and osdi.is_file() and (agree_folder / "agree.txt").is_file()):
        raise MeasurementError(f"{agree_folder}: no finished agree run (model.sp, agree.txt, rappel_channel.osdi)")
    return model[0], vdd[1], osdi.resolve()


def charge_text(charge):
    return f"{charge / 1e-12:.3g} pC" if charge >= 1e-12 else f"{charge / FEMTO:.3g} fC"


def pulse_source(start, charge):
    corners = [f"{(start + delay) * 1e6:.3f}u" for delay in (0, 5e-9, 15e-9, 20e-9)]
    return f"{corners[0]} 0 {corners[1]} {{{charge}/15n}} {corners[2]} {{{charge}/15n}} {corners[3]} 0"


def run_transfer(folder, model, vdd, osdi):
    (folder / "transfer").mkdir(exist_ok=True)
    for stale in (folder / "transfer").glob("pulse_*.txt"):
        stale.unlink()
    simulate(folder, "transfer", DECK.format(name="transfer", vdd=vdd, osdi=osdi,
                                             channel=model_channel(model, "0 0 " + pulse_source(1e-6, "q")),
                                             analyses=charge_loop(CHARGES, "transfer/pulse")))
    pulses = [pulse for path in cli.matching_files(folder / "transfer", "pulse_*.txt")
              for pulse in pulses_of(wrdata.read(path))]
    if len(pulses) != CHARGES.size:
        raise MeasurementError(f"{folder / 'transfer'}: {len(pulses)} pulses for {CHARGES.size} charges")
    pulses.sort(key=lambda pulse: pulse.charge)
    return np.array([pulse.charge for pulse in pulses]) / FEMTO, np.array([pulse.peak for pulse in pulses]) * 1e3


def run_trains(folder, model, vdd, osdi):
    starts = TRAIN_START + TRAIN_PERIOD * np.arange(TRAIN_PULSES)
    source = "0 0\n+ " + "\n+ ".join(pulse_source(start, "qb" if index % 2 else "qa")
                                     for index, start in enumerate(starts))
    stop = starts[-1] + TRAIN_PERIOD - TRAIN_START
    analyses = "\n".join(TRAIN.format(name=name, first=first, second=second, stop=f"{stop * 1e6:.3f}u")
                         for name, (first, second) in TRAINS.items())
    simulate(folder, "train", DECK.format(name="train", vdd=vdd, osdi=osdi, channel=model_channel(model, source),
                                          analyses=analyses))
    trains = {}
    for name in TRAINS:
        record = wrdata.read(folder / f"train_{name}.txt")
        pulses = pulses_of(record)
        if len(pulses) != TRAIN_PULSES:
            raise MeasurementError(f"{record.path}: {len(pulses)} pulses for {TRAIN_PULSES}")
        trains[name] = (record, pulses)
    return trains


def series_of(name, pulses):
    """The pulses of a train by the charge asked of them, as (charge, [(index, pulse), ...])."""
    asked = [TRAINS[name][index % 2] for index in range(len(pulses))]
    return [(charge, [(index, pulse) for index, pulse in enumerate(pulses) if asked[index] == charge])
            for charge in sorted(set(asked), reverse=True)]


def transfer_lines(charge, peak, failures):
    slopes = np.diff(peak) / np.diff(charge)
    least = int(np.argmin(slopes))
    falling = np.flatnonzero(slopes <= 0)
    for index in falling:
        failures.append(f"transfer falls from {peak[index]:.4g} mV at {charge[index]:.4g} fC "
                        f"to {peak[index + 1]:.4g} mV at {charge[index + 1]:.4g} fC")
    if slopes[least] < LEAST_SLOPE:
        failures.append(f"least slope {slopes[least]:.4g} mV/fC is under {LEAST_SLOPE:g} mV/fC")
    lines = [
        f"{charge.size} charges from {charge[0]:.4g} fC to {charge[-1]:.4g} fC",
        f"peak from {peak[0]:.4g} mV to {peak[-1]:.4g} mV",
        f"monotonic: {'no, ' + str(falling.size) + ' falling steps' if falling.size else 'yes'}",
        f"least slope between neighbours {slopes[least]:.4g} mV/fC, "
        f"from {charge[least]:.4g} fC to {charge[least + 1]:.4g} fC",
        "",
        "charge_fc  peak_mv  slope_to_next_mv_per_fc",
    ]
    lines += [f"{q:9.4g}  {p:7.3f}  {s:10.4g}" for q, p, s in zip(charge, peak, np.append(slopes, np.nan))]
    return lines


def train_lines(name, pulses, failures):
    rest = pulses[0].baseline
    shifts = np.array([pulse.baseline - rest for pulse in pulses])
    charges = " and ".join(dict.fromkeys(charge_text(charge) for charge in TRAINS[name]))
    lines = [f"{TRAIN_PULSES} pulses of {charges} at {1 / TRAIN_PERIOD / 1e3:g} kHz",
             "pulse  time_us  charge_fc  baseline_shift_mv  peak_mv  peak_change_pct"]
    for _, series in series_of(name, pulses):
        first = series[0][1].peak
        shown = series if len(series) <= 2 * SHOWN else series[:SHOWN] + series[-SHOWN:]
        for index, pulse in shown:
            lines.append(f"{index:5d}  {pulse.centroid * 1e6:7.1f}  {pulse.charge / FEMTO:9.4g}  "
                         f"{shifts[index] * 1e3:17.3f}  {pulse.peak * 1e3:7.3f}  {(pulse.peak / first - 1) * 100:+15.3f}")
    worst = int(np.argmax(np.abs(shifts)))
    lines.append(f"baseline drift, first to last pulse {(shifts[-1]) * 1e3:+.3f} mV; "
                 f"largest shift {shifts[worst] * 1e3:+.3f} mV before pulse {worst}")
    if abs(shifts[worst]) > BASELINE_BAND:
        failures.append(f"{name} train: the baseline shifts by {shifts[worst] * 1e3:+.3f} mV before pulse {worst}, "
                        f"beyond {BASELINE_BAND * 1e3:g} mV")
    return lines


def plot_transfer(charge, peak, picture):
    figure, (transfer, slope) = plt.subplots(1, 2, figsize=(10, 3.6))
    transfer.loglog(charge, peak, linewidth=1)
    transfer.set_xlabel("charge (fC)")
    transfer.set_ylabel("shaper peak (mV)")
    rising = np.diff(peak) / np.diff(charge)
    middle = np.sqrt(charge[1:] * charge[:-1])
    slope.loglog(middle[rising > 0], rising[rising > 0], linewidth=1)
    if np.any(rising <= 0):
        slope.plot(middle[rising <= 0], np.full(np.count_nonzero(rising <= 0), LEAST_SLOPE), "rv", label="falling step")
    slope.axhline(LEAST_SLOPE, color="k", linestyle="--", linewidth=0.8, label="least slope of the monotonic row")
    slope.set_xlabel("charge (fC)")
    slope.set_ylabel("slope between neighbours (mV/fC)")
    slope.legend(fontsize="small", loc="lower left")
    for axis in (transfer, slope):
        axis.grid(True, which="both", alpha=0.4)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    plt.close(figure)


def plot_trains(trains, picture):
    figure, (wave, peaks, baselines) = plt.subplots(1, 3, figsize=(11.5, 3.3))
    record, _ = trains["mixed"]
    wave.plot(record.require_scale("time") * 1e3, record.real("v(out)"), linewidth=0.6)
    wave.set_xlabel("time (ms)")
    wave.set_ylabel("shaper output, mixed train (V)")
    for name, (_, pulses) in trains.items():
        for charge, series in series_of(name, pulses):
            times = np.array([pulse.centroid for _, pulse in series]) * 1e3
            change = (np.array([pulse.peak for _, pulse in series]) / series[0][1].peak - 1) * 100
            peaks.plot(times, change, "o-", markersize=3, label=f"{charge_text(charge)}, {name} train")
        times = np.array([pulse.centroid for pulse in pulses]) * 1e3
        shift = np.array([pulse.baseline - pulses[0].baseline for pulse in pulses]) * 1e3
        baselines.plot(times, shift, "o-", markersize=3, label=f"{name} train")
    peaks.set_xlabel("time (ms)")
    peaks.set_ylabel("peak change from first pulse (%)")
    peaks.legend(fontsize="small")
    baselines.axhspan(-BASELINE_BAND * 1e3, BASELINE_BAND * 1e3, color="0.9", label=f"{BASELINE_BAND * 1e3:g} mV band")
    baselines.set_xlabel("time (ms)")
    baselines.set_ylabel("baseline before pulse, from rest (mV)")
    baselines.legend(fontsize="small")
    for axis in (wave, peaks, baselines):
        axis.grid(True)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="transfer and pulse train of the fitted Verilog-A channel")
    parser.add_argument("agree", type=Path, help="run folder of the agree bench at tt")
    parser.add_argument("out", type=Path, help="folder for decks, logs, records and records.txt")
    parser.add_argument("figures", type=Path, help="folder for the pictures")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    arguments.figures.mkdir(parents=True, exist_ok=True)

    try:
        model, vdd, osdi = fitted_model(arguments.agree)
        charge, peak = run_transfer(arguments.out, model, vdd, osdi)
        trains = run_trains(arguments.out, model, vdd, osdi)
    except MeasurementError as error:
        print(f"model records: error: {error}", file=sys.stderr)
        return 1

    failures = []
    sections = [["== transfer"] + transfer_lines(charge, peak, failures)]
    sections += [[f"== {name} train"] + train_lines(name, pulses, failures) for name, (_, pulses) in trains.items()]
    sections.append(["== failures"] + (failures or ["none"]))
    plot_transfer(charge, peak, arguments.figures / "model_transfer.png")
    plot_trains(trains, arguments.figures / "model_train.png")
    text = "\n\n".join("\n".join(section) for section in sections) + "\n"
    (arguments.out / "records.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
