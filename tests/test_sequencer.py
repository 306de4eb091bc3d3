import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_sequencer.sv"
BENCH = ROOT / "tests" / "sequencer" / "wake_sequencer_tb.sv"
SYNTHESIS = ROOT / "scripts" / "synth_sequencer.tcl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def cell_models():
    verilog = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for model in models:
        assert model.is_file(), f"missing {model}"
    return models


def run_bench(sources, work, defines=(), parameters=None):
    binary = work / "bench.vvp"
    command = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "wake_sequencer_tb"]
    command += [f"-D{define}" for define in defines]
    for name, value in (parameters or {}).items():
        command += ["-P", f"wake_sequencer_tb.{name}={value}"]
    command += ["-o", str(binary)] + [str(source) for source in cell_models() + list(sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr

    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figures = dict(re.findall(r"^(failures|reset_unknowns) = (\d+)$", log, re.MULTILINE))
    assert set(figures) == {"failures", "reset_unknowns"}, f"the bench printed no figures:\n{log}"
    assert figures["reset_unknowns"] == "0", log
    assert figures["failures"] == "0", log
    assert "FAIL" not in log and "UNKNOWN" not in log, log


@pytest.mark.parametrize(
    "counts",
    [(60, 20, 60, 60), (1, 1, 1, 1), (3, 2, 5, 2), (2, 1, 1, 4), (6, 6, 2, 3), (70, 33, 3, 129)],
    ids=["default", "shortest", "short", "unequal", "clear_whole_reset", "wide"],
)
def test_rtl_bench(tmp_path, counts):
    names = ("RESET_CYCLES", "CLEAR_CYCLES", "BOOST_CYCLES", "READY_CYCLES")
    run_bench([RTL, BENCH], tmp_path, parameters=dict(zip(names, counts)))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    work = tmp_path_factory.mktemp("mapped")
    spice = work / "wake_sequencer.spice"
    verilog = work / "wake_sequencer.v"
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(
        [tool("yosys"), "-q", "-p", f"tcl {SYNTHESIS} {spice} {verilog}"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return work, spice, verilog


def test_mapped_bench(mapped):
    work, _, verilog = mapped
    run_bench([verilog, BENCH], work, defines=["MAPPED_NETLIST"])


def test_mapped_clocking(mapped):
    _, spice, _ = mapped
    lines = spice.read_text().splitlines()
    assert lines[0].startswith("* generated")
    assert lines[2] == ".subckt wake_sequencer clk en bias_on csa_rst csa_clear boost ready vdd vss"
    assert lines[-1] == ".ends"

    instances = [line.split() for line in lines[3:-1]]
    gates = [fields for fields in instances if fields[-1].startswith("sky130_fd_sc_hd__dlclkp")]
    flops = [fields for fields in instances if re.match(r"sky130_fd_sc_hd__(df|dl|sdf|edf)", fields[-1])]
    assert len(gates) == 1
    assert gates[0][1] == "clk" and gates[0][-2] == "gated_clk"
    flops = [fields for fields in flops if fields not in gates]
    # two synchroniser flops, released, boost, ready, the clear, and six count bits for 60 cycles
    assert len(flops) == 12
    for fields in flops:
        assert fields[1] == "gated_clk", " ".join(fields)
    assert all("clk" not in fields[2:-1] for fields in instances if fields not in gates)
