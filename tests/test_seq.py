from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, seq, wrdata

PERIOD = 100e-9
DELAY = 5e-9
EDGE = 1e-9
HIGH = 1.8
FINAL = 0.27
STOP = 50e-6
EN = (1.02e-6, 21.02e-6, 22.02e-6)
CLOCK_STOP = (30.02e-6, 33.02e-6)


def clock_rises(stops):
    rises = np.arange(50e-9, STOP, PERIOD)
    for start, stop in stops:
        rises = rises[(rises < start) | (rises > stop)]
    return rises


def rtl_edges(en, rises, counts=None):
    """Output edges of a sequencer that follows the rtl, as the start of each 1 ns ramp and the level after it."""
    counts = counts or {}
    edges = {name: [] for name in seq.POWER_DOWN}
    state = dict(seq.POWER_DOWN)
    for index in range(0, len(en), 2):
        rise = en[index]
        fall = en[index + 1] if index + 1 < len(en) else STOP
        after = rises[(rises > rise) & (rises < fall)]
        for position, (name, count, level) in enumerate(seq.SEQUENCE):
            count = counts.get((index // 2, position), count)
            if count <= after.size:
                edges[name].append((after[count - 1] + DELAY, level))
                state[name] = level
        if fall < STOP:
            for name, level in seq.POWER_DOWN.items():
                if state[name] != level:
                    edges[name].append((fall + DELAY, level))
                    state[name] = level
    return edges


def ramps(time, initial, edges):
    level = np.full_like(time, HIGH * initial)
    for start, target in sorted(edges):
        value = HIGH * target
        ramp = level + (value - level) * (time - start) / EDGE
        level = np.where(time >= start + EDGE, value, np.where(time > start, ramp, level))
    return level


def record(en=EN, stops=(CLOCK_STOP,), tau=1e-6, counts=None, change=None, bumps=()):
    rises = clock_rises(stops)
    clock = sorted([(rise, 1) for rise in rises] + [(rise + PERIOD / 2, 0) for rise in rises])
    enable = [(moment, 1 - index % 2) for index, moment in enumerate(en)]
    edges = rtl_edges(en, rises, counts)
    if change:
        change(edges)

    starts = [moment for moment, _ in clock + enable] + [moment for one in edges.values() for moment, _ in one]
    time = np.concatenate([np.arange(0, STOP, 10e-9), starts, np.add(starts, EDGE)])
    time = np.unique(np.round(time, 13))

    out = np.zeros_like(time)
    for index in range(0, len(en), 2):
        fall = en[index + 1] if index + 1 < len(en) else np.inf
        awake = (time > en[index]) & (time <= fall)
        out[awake] = FINAL * (1 - np.exp(-(time[awake] - en[index]) / tau))
    for moment, height in bumps:
        out[(time >= moment) & (time < moment + 100e-9)] += height

    vectors = {"v(out)": out, "v(clk)": ramps(time, 0, clock), "v(en)": ramps(time, 0, enable)}
    for name, level in seq.POWER_DOWN.items():
        vectors[f"v({name})"] = ramps(time, level, edges[name])
    return wrdata.Record(Path("synthetic.txt"), "time", time, vectors)


def test_correct_sequence_passes():
    assert seq.check(record()) == []


@pytest.mark.parametrize(
    "after_rise", [1.5e-6, 4.2e-6, 9.2e-6, 15.2e-6], ids=["clear", "reset", "boost", "settling"]
)
def test_en_dropped_in_each_phase_passes(after_rise):
    en = (1.02e-6, 1.02e-6 + after_rise, 2.02e-6 + after_rise)
    assert seq.check(record(en=en, stops=())) == []


def test_file_round_trip(tmp_path):
    source = record()
    wrdata.write(tmp_path / "seq_model.txt", "time", source.scale, source.vectors)
    assert seq.check_file(tmp_path / "seq_model.txt") == []


def test_ready_before_the_baseline_settles():
    failures = seq.check(record(tau=10e-6))
    assert len(failures) == 2
    assert failures[0].startswith("ready rose at 19.15")
    assert failures[1].startswith("ready rose at 43.15")


@pytest.mark.parametrize(
    "first, second, worst",
    [(3e-3, -1e-3, "3.00 mV"), (-1e-3, 3e-3, "3.00 mV"), (-2.5e-3, 1e-3, "2.50 mV"), (1e-3, -2.5e-3, "2.50 mV"),
     (1.5e-3, -1.9e-3, None), (-1.9e-3, 1.5e-3, None)],
)
def test_baseline_worst_deviation(first, second, worst):
    failures = seq.check(record(bumps=[(19.5e-6, first), (19.8e-6, second)]))
    if worst is None:
        assert failures == []
    else:
        assert len(failures) == 1
        assert f"with out {worst} from its final" in failures[0]


@pytest.mark.parametrize("periods, caught", [(1.5, False), (2.5, True)])
def test_output_held_after_en_falls(periods, caught):
    en = (1.02e-6, 10.22e-6, 11.22e-6)

    def hold_boost(edges):
        edges["boost"] = [(moment + (periods * PERIOD if abs(moment - 10.22e-6 - DELAY) < 1e-12 else 0), level)
                          for moment, level in edges["boost"]]

    failures = seq.check(record(en=en, stops=(), change=hold_boost))
    if caught:
        assert len(failures) == 1
        assert failures[0].startswith("boost is at 1.8 V at 10.43")
    else:
        assert failures == []


def test_output_change_while_clock_stopped():
    def glitch(edges):
        edges["csa_clear"] += [(31e-6, 1), (31.5e-6, 0)]

    failures = seq.check(record(change=glitch))
    assert sum("csa_clear changed at 31.0" in failure or "csa_clear changed at 31.5" in failure
               for failure in failures) == 2
    assert sum("where the sequence has no change" in failure for failure in failures) == 2


def test_boost_ending_while_clock_stopped():
    def early(edges):
        edges["boost"][-1] = (31e-6, 0)

    failures = seq.check(record(change=early))
    assert any(failure.startswith("boost changed at 31.0") for failure in failures)
    assert any(failure.startswith("boost did not fall within a period of clock edge 122") for failure in failures)


def test_restart_skipping_the_reset_phase():
    # the second wake-up releases the reset with the clear and keeps every later phase as long
    skipped = {(1, 2): 22, (1, 3): 22, (1, 4): 82, (1, 5): 142}
    failures = seq.check(record(counts=skipped))
    assert any(failure.startswith("csa_rst did not fall within a period of clock edge 62") for failure in failures)
    assert any(failure.startswith("csa_rst fell at 24.15") and "22 clock edges after en rose" in failure
               for failure in failures)
    assert any(failure.startswith("ready did not rise") for failure in failures)


@pytest.mark.parametrize("count", [181, 183])
def test_ready_a_clock_off(count):
    failures = seq.check(record(counts={(0, 5): count}))
    assert any(failure.startswith("ready did not rise within a period of clock edge 182") for failure in failures)


def test_missing_column(tmp_path):
    source = record()
    vectors = {name: values for name, values in source.vectors.items() if name != "v(boost)"}
    wrdata.write(tmp_path / "seq_model.txt", "time", source.scale, vectors)
    with pytest.raises(MeasurementError, match="no column v\\(boost\\)"):
        seq.check_file(tmp_path / "seq_model.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "seq_model.txt"
    path.write_text(" time v(out) v(clk)\n 0 0.1 0\n 1e-9 0.1 garbled\n")
    with pytest.raises(MeasurementError):
        seq.check_file(path)
    with pytest.raises(MeasurementError):
        seq.check_file(tmp_path / "absent.txt")


def test_icarus_figures():
    assert seq.icarus_figures("FAIL at 1 ns: x\nreset_unknowns = 0\nfailures = 3\n") == {
        "failures": 3, "reset_unknowns": 0}
    for output in ("failures = 0\n", "failures = 0\nreset_unknowns = x\n",
                   "failures = 0\nfailures = 0\nreset_unknowns = 0\n"):
        with pytest.raises(MeasurementError):
            seq.icarus_figures(output)


def test_deck_names_the_root_relative_to_the_run(tmp_path):
    # ngspice lowercases d_cosim's file name, so the deck must not carry the project's absolute path
    text = seq.deck_text(seq.DECK, "../../..")
    assert "d_cosim" in text
    assert 'sim_args=["../../../build/seq/wake_sequencer_cosim.vvp"]' in text
    assert str(seq.ROOT) not in text
    assert "$ROOT" not in text
