"""Datasheet figures from the channel's runs at tt, and the numbers behind them."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasurementError, cli, cv, enc, settle, wrdata  # noqa: E402
from meas.waveform import pulses_of  # noqa: E402

FEMTO = 1e-15
PULSE_CHARGES = (1e-15, 20e-15, 2e-12)
CV_CORNERS = ("tt", "slow_cold", "fast_hot")
CV_CHANNELS = (("i(vd1)", "channel 1.2 V above body"), ("i(vd2)", "channel 0.4 V above body"))
LINE_STYLES = ("-", "--")


def charge_text(charge):
    return f"{charge / 1e-12:.3g} pC" if charge >= 1e-12 else f"{charge / FEMTO:.3g} fC"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def mono_pulses(runs):
    folder = runs / "mono" / "spec" / "mono" / "tt"
    found = []
    for path in cli.matching_files(folder, "pulse_*.txt"):
        record = wrdata.read(path)
        (pulse,) = pulses_of(record)
        found.append((pulse, record))
    return sorted(found, key=lambda item: item[0].charge)


def agreement(agree_folder):
    path = agree_folder / "agree.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["charge_fc", "transistors_mv", "model_mv"]:
        raise MeasurementError(f"{path}: unexpected header '{lines[0]}'")
    return np.loadtxt(path, skiprows=1, ndmin=2)


def transfer(pulses, agree_folder, picture):
    charge = np.array([pulse.charge for pulse, _ in pulses]) / FEMTO
    peak = np.array([pulse.peak for pulse, _ in pulses]) * 1e3
    model = agreement(agree_folder)

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.loglog(charge, peak, "o-", markersize=3, label="transistors (mono)")
    axis.loglog(model[:, 0], model[:, 2], "x", markersize=7, label="Verilog-A model (agree)")
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("shaper peak (mV)")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend()
    save(figure, picture)

    slopes = np.diff(peak) / np.diff(charge)
    lines = ["charge_fc  peak_mv  peak_over_charge_mv_per_fc"]
    lines += [f"{q:9.4g}  {p:7.2f}  {p / q:26.3f}" for q, p in zip(charge, peak)]
    least = int(np.argmin(slopes))
    lines.append(f"least slope between neighbours {slopes[least]:.4g} mV/fC, "
                 f"from {charge[least]:.4g} fC to {charge[least + 1]:.4g} fC")
    lines += ["", "model against transistors (agree run)", "charge_fc  transistors_mv  model_mv  difference_pct"]
    lines += [f"{q:9.4g}  {t:13.2f}  {m:8.2f}  {100 * (m - t) / t:+14.2f}" for q, t, m in model]
    return lines


def pulse_shapes(pulses, picture):
    figure, axes = plt.subplots(1, len(PULSE_CHARGES), figsize=(10, 3.2))
    lines = ["asked_fc  charge_fc  peak_mv  peak_time_us"]
    axes[0].set_ylabel("shaper output above baseline (mV)")
    for axis, asked in zip(axes, PULSE_CHARGES):
        pulse, record = min(pulses, key=lambda item: abs(np.log(item[0].charge / asked)))
        time = (record.require_scale("time") - pulse.centroid) * 1e6
        axis.plot(time, (record.real("v(out)") - pulse.baseline) * 1e3, linewidth=1)
        axis.set_xlim(-0.5, 5)
        axis.set_xlabel("time from charge (us)")
        axis.text(0.97, 0.92, charge_text(pulse.charge), transform=axis.transAxes, ha="right")
        axis.grid(True)
        lines.append(f"{asked / FEMTO:8.4g}  {pulse.charge / FEMTO:9.4g}  {pulse.peak * 1e3:7.2f}  "
                     f"{pulse.peak_delay * 1e6:12.3f}")
    save(figure, picture)
    return lines


def cap_cv(runs, picture):
    figure, axis = plt.subplots(figsize=(6, 4))
    lines = ["corner     overlap_ff  rest_vgs_v  vgs_2pc_v  swing_v  c_2pc_pf"]
    for color, corner in enumerate(CV_CORNERS):
        folder = runs / f"cap_cv.{corner}" / "spec" / "cap_cv" / corner
        record = wrdata.read(folder / "cv.txt")
        for (current, label), style in zip(CV_CHANNELS, LINE_STYLES):
            vgs, capacitance = cv.capacitance(record, current)
            axis.semilogy(vgs, capacitance * 1e12, style, color=f"C{color}", label=f"{corner}, {label}")
        values = dict(cv.figures(folder))
        lines.append(f"{corner:<10} {values['cv_overlap_ff']:10.1f}  {values['cv_rest_vgs_v']:10.3f}  "
                     f"{values['cv_2pc_vgs_v']:9.3f}  {values['cv_swing_v']:7.3f}  {values['cv_2pc_pf']:8.3f}")
    axis.set_xlabel("gate to channel voltage (V)")
    axis.set_ylabel("gate to channel capacitance (pF)")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize="small")
    save(figure, picture)
    return lines


def enc_sweep(runs, picture):
    points = []
    for folder in (runs / "enc" / "spec" / "enc").glob("tt_cdet_*"):
        picofarads = re.search(r"cdet_([0-9.]+)p", folder.name)
        if not picofarads:
            raise MeasurementError(f"{folder}: no detector capacitance in picofarads in the folder's name")
        points.append((float(picofarads[1]), dict(enc.figures(folder))["enc_e"]))
    if len(points) < 2:
        raise MeasurementError(f"{runs / 'enc'}: fewer than two detector capacitances")
    cdet, noise = np.array(sorted(points)).T
    slope, offset = np.polyfit(cdet, noise, 1)

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(cdet, noise, "o", label="transistors, tt, 27 C")
    span = np.array([0, cdet.max() * 1.05])
    axis.plot(span, offset + slope * span, "--", linewidth=0.8, label=f"fit {offset:.0f} e- + {slope:.1f} e-/pF")
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.grid(True)
    axis.legend()
    save(figure, picture)

    lines = ["cdet_pf  enc_e"] + [f"{c:7.4g}  {n:5.1f}" for c, n in zip(cdet, noise)]
    lines.append(f"straight line {offset:.1f} e- + {slope:.2f} e-/pF")
    return lines


def wakeup(runs, picture):
    folders = list((runs / "wakeup" / "spec" / "wakeup").glob("tt*"))
    if len(folders) != 1:
        raise MeasurementError(f"{runs / 'wakeup'}: one run at tt expected, found {len(folders)}")
    record = wrdata.read(folders[0] / "wake_held.txt")
    time = record.require_scale("time") * 1e6

    figure, (logic, csa, shaper) = plt.subplots(3, 1, sharex=True, figsize=(8, 5.6))
    logic.plot(time, record.real("v(en)"), label="en")
    logic.plot(time, record.real("v(ready)"), "--", label="ready")
    logic.set_ylabel("logic (V)")
    logic.legend(loc="center right")
    csa.plot(time, record.real("csa"))
    csa.set_ylabel("csa_out (V)")
    shaper.plot(time, record.real("waking"), label="waking channel")
    shaper.plot(time, record.real("acquiring"), ":", label="channel kept acquiring")
    shaper.set_ylabel("shaper output (V)")
    shaper.set_xlabel("time (us)")
    shaper.legend(loc="center right")
    for axis in (logic, csa, shaper):
        axis.grid(True)
    save(figure, picture)

    # the record's figures as the wakeup bench measures them
    times = settle.wakeup_times(record)
    return [
        f"en rises at {times.enable * 1e6:.3f} us",
        f"ready after en {(times.ready - times.enable) * 1e6:.3f} us",
        f"shaper baseline within 2 mV after en {(times.settled - times.enable) * 1e6:.3f} us",
        f"10 fC probe against the acquiring channel {(times.probe_ratio - 1) * 100:+.2f} %",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from the runs of scripts/datasheet.mk")
    parser.add_argument("runs", type=Path, help="folder of the signoff sim runs, one subfolder per bench")
    parser.add_argument("agree", type=Path, help="run folder of the agree bench at tt")
    parser.add_argument("figures", type=Path, help="folder for the pictures")
    parser.add_argument("summary", type=Path, help="text file for the numbers")
    arguments = parser.parse_args(argv)
    arguments.figures.mkdir(parents=True, exist_ok=True)
    runs, pictures = arguments.runs, arguments.figures

    tasks = [
        ("transfer_tt", lambda: transfer(mono_pulses(runs), arguments.agree, pictures / "transfer_tt.png")),
        ("pulses_tt", lambda: pulse_shapes(mono_pulses(runs), pictures / "pulses_tt.png")),
        ("cap_cv", lambda: cap_cv(runs, pictures / "cap_cv.png")),
        ("enc_cdet", lambda: enc_sweep(runs, pictures / "enc_cdet.png")),
        ("wakeup_tt", lambda: wakeup(runs, pictures / "wakeup_tt.png")),
    ]
    sections, failed = [], []
    for name, task in tasks:
        try:
            lines = task()
        except MeasurementError as error:
            lines = [f"error: {error}"]
            failed.append(name)
        sections.append("\n".join([f"== {name}"] + lines))
    text = "\n\n".join(sections) + "\n"
    print(text, end="")
    arguments.summary.parent.mkdir(parents=True, exist_ok=True)
    arguments.summary.write_text(text)
    if failed:
        print(f"no numbers for {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
