import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasurementError, cli, wrdata

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "seq"
MODEL = ROOT / "model" / "rappel_channel.va"
DECK = ROOT / "benches" / "seq_model.sp"
ICARUS_BENCH = BUILD / "wake_sequencer_tb.vvp"
COSIM = BUILD / "wake_sequencer_cosim.vvp"
RECORD = "seq_model.txt"

SUPPLY = 1.8
THRESHOLD = SUPPLY / 2
PERIOD = 100e-9
BASELINE = 2e-3
FINAL_SPAN = 1e-6
POWER_DOWN_PERIODS = 2
QUIET_PERIODS = 2

SYNC_CYCLES = 2
CLEAR_CYCLES = 20
RESET_CYCLES = 60
BOOST_CYCLES = 60
READY_CYCLES = 60

POWER_DOWN = {"bias_on": 0, "csa_rst": 1, "csa_clear": 1, "boost": 0, "ready": 0}

# clock edge after the rise of en at which each output changes, and its level after the change
SEQUENCE = [
    ("bias_on", SYNC_CYCLES, 1),
    ("csa_clear", SYNC_CYCLES + CLEAR_CYCLES, 0),
    ("csa_rst", SYNC_CYCLES + RESET_CYCLES, 0),
    ("boost", SYNC_CYCLES + RESET_CYCLES, 1),
    ("boost", SYNC_CYCLES + RESET_CYCLES + BOOST_CYCLES, 0),
    ("ready", SYNC_CYCLES + RESET_CYCLES + BOOST_CYCLES + READY_CYCLES, 1),
]

INCLUDE = re.compile(r"\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
ICARUS_FIGURE = re.compile(r"\s*(failures|reset_unknowns)\s*=\s*(.*?)\s*")
ROOT_NAME = re.compile(r"\$ROOT\b|\$\{ROOT\}")
SPICE_ERROR = re.compile(r"\berror\b|aborted|too small|unable to open|mismatched xspice", re.IGNORECASE)


class Logic:
    """A logic signal from an analog record: its level at the first sample and its crossings of the threshold."""

    def __init__(self, time, values, threshold=THRESHOLD):
        high = values > threshold
        self.initial = int(high[0])
        index = np.flatnonzero(high[1:] != high[:-1])
        before, after = values[index], values[index + 1]
        self.times = time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)
        self.levels = high[index + 1].astype(int)

    def rises(self):
        return self.times[self.levels == 1]

    def falls(self):
        return self.times[self.levels == 0]

    def changes(self, start, stop):
        """Crossings after start and up to stop, as (time, level after)."""
        inside = (self.times > start) & (self.times <= stop)
        return list(zip(self.times[inside], self.levels[inside]))


def microseconds(moment):
    return f"{moment * 1e6:.3f} us"


def en_windows(en, level):
    """Intervals in which en holds level, from its edge to the next, open at the ends of the record."""
    starts = list(en.rises() if level else en.falls())
    if en.initial == level:
        starts.insert(0, -np.inf)
    windows = []
    for start in starts:
        later = en.times[en.times > start]
        windows.append((start, later[0] if later.size else np.inf))
    return windows


def check_baseline(time, out, en, ready):
    """Out within BASELINE of its final value from each rise of ready until en falls or the record ends."""
    failures = []
    for rise in ready.rises():
        falls = en.falls()[en.falls() > rise]
        stop = falls[0] if falls.size else time[-1]
        window = (time >= rise) & (time <= stop)
        last = window & (time >= stop - FINAL_SPAN)
        if not np.any(last):
            raise MeasurementError(f"no sample between the rise of ready at {microseconds(rise)} and {microseconds(stop)}")
        span = time[last][-1] - time[last][0]
        final = np.trapezoid(out[last], time[last]) / span if span > 0 else out[last][0]
        error = np.abs(out[window] - final)
        worst = int(np.argmax(error))
        if error[worst] > BASELINE:
            failures.append(f"ready rose at {microseconds(rise)} with out {error[worst] * 1e3:.2f} mV from its final "
                            f"{final:.4f} V at {microseconds(time[window][worst])}")
    return failures


def check_power_down(time, en, outputs):
    """Every output at its power-down level from two periods after en falls until en rises."""
    failures = []
    for fall, rise in en_windows(en, 0):
        start = max(fall, time[0]) + POWER_DOWN_PERIODS * PERIOD
        inside = (time >= start) & (time < rise)
        if not np.any(inside):
            continue
        for name, signal in outputs.items():
            wrong = np.flatnonzero((signal[inside] > THRESHOLD) != POWER_DOWN[name])
            if wrong.size:
                moment = time[inside][wrong[0]]
                failures.append(f"{name} is at {signal[inside][wrong[0]]:.3g} V at {microseconds(moment)}, "
                                f"{(moment - max(fall, time[0])) * 1e6:.3f} us into en low, not at its power-down level")
    return failures


def check_sequence(time, en, clock, logic):
    """After each rise of en, each output changes within a period after its clock edge and at no other time."""
    failures = []
    for rise, fall in en_windows(en, 1):
        if rise == -np.inf:
            raise MeasurementError("en is high at the start of the record")
        fall = min(fall, time[-1])
        edges = clock.rises()[(clock.rises() > rise) & (clock.rises() < fall)]
        for name in POWER_DOWN:
            changes = logic[name].changes(rise, fall)
            matched = set()
            for output, count, level in SEQUENCE:
                if output != name or count > edges.size:
                    continue
                edge = edges[count - 1]
                found = [index for index, (moment, after) in enumerate(changes)
                         if after == level and edge <= moment < edge + PERIOD and index not in matched]
                if found:
                    matched.add(found[0])
                elif edge + PERIOD <= fall:
                    failures.append(f"{name} did not {'rise' if level else 'fall'} within a period of clock edge "
                                    f"{count} at {microseconds(edge)}, after en rose at {microseconds(rise)}")
            for index, (moment, after) in enumerate(changes):
                if index not in matched:
                    count = np.count_nonzero(edges < moment)
                    failures.append(f"{name} {'rose' if after else 'fell'} at {microseconds(moment)}, {count} clock "
                                    f"edges after en rose at {microseconds(rise)}, where the sequence has no change")
    return failures


def check_static(clock, en, logic):
    """No output changes without a clock or en edge in the two periods before."""
    failures = []
    causes = np.sort(np.concatenate([clock.times, en.times]))
    for name in POWER_DOWN:
        for moment in logic[name].times:
            recent = causes[(causes <= moment) & (causes >= moment - QUIET_PERIODS * PERIOD)]
            if not recent.size:
                failures.append(f"{name} changed at {microseconds(moment)} with no clock or en edge in the "
                                f"{QUIET_PERIODS} periods before")
    return failures


def check(record):
    """Descriptions of every failure of the sequencer and the model in one record."""
    time = record.require_scale("time")
    out = record.real("v(out)")
    clock = Logic(time, record.real("v(clk)"))
    en = Logic(time, record.real("v(en)"))
    outputs = {name: record.real(f"v({name})") for name in POWER_DOWN}
    logic = {name: Logic(time, values) for name, values in outputs.items()}
    if not en.rises().size:
        raise MeasurementError(f"{record.path}: en never rises")
    if not clock.rises().size:
        raise MeasurementError(f"{record.path}: the clock never rises")

    return (check_baseline(time, out, en, logic["ready"]) + check_power_down(time, en, outputs)
            + check_sequence(time, en, clock, logic) + check_static(clock, en, logic))


def check_file(path):
    return check(wrdata.read(path))


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not installed")
    return path


def compile_model():
    osdi = BUILD / "rappel_channel.osdi"
    osdi.unlink(missing_ok=True)
    result = subprocess.run([tool("openvaf"), str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf failed on {MODEL}: {result.stdout}{result.stderr}")
    return osdi


def icarus_figures(output):
    figures = {}
    for line in output.splitlines():
        match = ICARUS_FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise MeasurementError(f"the icarus bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasurementError(f"the icarus bench printed an unreadable figure '{line}'")
        figures[name] = int(value)
    missing = [name for name in ("failures", "reset_unknowns") if name not in figures]
    if missing:
        raise MeasurementError(f"the icarus bench printed no {' or '.join(missing)}")
    return figures


def run_icarus():
    if not ICARUS_BENCH.is_file():
        raise MeasurementError(f"{ICARUS_BENCH} is missing (make sequencer-bench builds it)")
    result = subprocess.run([tool("vvp"), "-n", str(ICARUS_BENCH)], cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        if line.strip() and not ICARUS_FIGURE.fullmatch(line) and "$finish called" not in line:
            print(f"icarus: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exited with {result.returncode}")
    return icarus_figures(output)


def deck_text(path, root, parents=()):
    """The deck with root in place of $ROOT and the project's includes read in.

    ngspice lowercases the deck, d_cosim's file name too, so root is given relative to the run folder,
    where the project's own folder names are lower case.
    """
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(ROOT_NAME.sub(str(ROOT), line))
        if not match:
            lines.append(ROOT_NAME.sub(root, line))
            continue
        name = Path(match[1])
        included = name if name.is_absolute() else path.parent / name if (path.parent / name).is_file() else ROOT / name
        if included in parents:
            raise MeasurementError(f"{path} includes {included} within itself")
        lines += deck_text(included, root, (*parents, path)).splitlines()
    return "\n".join(lines) + "\n"


def simulate():
    if not COSIM.is_file():
        raise MeasurementError(f"{COSIM} is missing (make sequencer-cosim builds it)")
    ngspice = tool("ngspice")
    run = BUILD / "seq_model"
    run.mkdir(parents=True, exist_ok=True)
    (run / RECORD).unlink(missing_ok=True)
    (run / DECK.name).write_text(deck_text(DECK, os.path.relpath(ROOT, run)))
    with open(run / "seq_model.log", "w") as log:
        result = subprocess.run([ngspice, "-b", DECK.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (run / "seq_model.log").read_text(errors="replace").splitlines()
              if SPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = f": {errors[0].strip()}" if errors else ""
        raise MeasurementError(f"ngspice failed on {run / DECK.name}{detail} (see seq_model.log)")
    return run / RECORD


def measure():
    BUILD.mkdir(parents=True, exist_ok=True)
    compile_model()
    icarus = run_icarus()
    failures = check_file(simulate())
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return [("failures", icarus["failures"] + len(failures)), ("reset_unknowns", icarus["reset_unknowns"]),
            ("model_failures", len(failures))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.seq", description="the sequencer's icarus bench, then its rtl waking "
                                     "the verilog-a channel in ngspice, checked for order, power-down and settling")
    parser.parse_args(argv)
    return cli.run(parser.prog, measure)


if __name__ == "__main__":
    sys.exit(main())
