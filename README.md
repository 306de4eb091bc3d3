# rappel-front

rappel-front is a one-channel charge readout for SKY130, built as a hard macro for a handheld
intraoperative radiation probe. It reads a 10 pF silicon diode from 0.5 fC to 2 pC in one range by
dynamic signal compression: the charge-sensitive amplifier (CSA) integrates onto an nfet_01v8 used as a
MOS capacitor, whose channel inverts as the output swings, so the gain is high for small charges and
falls roughly logarithmically for large ones. A Krummenacher transconductor resets the CSA
continuously, sets its rest point (and so the onset of compression) and absorbs up to 50 nA of diode
leakage. A CR-(RC)2 shaper with a 1 us peaking time drives the output. A bias network with power-down
gates feeds every block, and a small sequencer wakes the channel from power-down.

```
 in (anode) --+---[ MOS cap (nfet_01v8) || MIM ]----------------------+
              |   reset: clear switch, then ~100 kohm with 1.5 pF      |
              +--|> folded cascode (lvt input, pfet cascode) --> class-A output --+-- csa_out --> shaper: CR, RC, RC --> out
              |                                                                   |
              +--< krummenacher (nmos pair, m1 returned by a pfet mirror, slow node C_K, boost ota, discharge) --+
                          ^ vref: kink_reference
 ibias --> bias (power-down gates)     clk, en --> wake_sequencer --> bias_on, csa_rst, csa_clear, boost, ready
```

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), holds every row of the specification at every
corner with its limit, its source and the run that made it, the main curves, the Verilog-A model and
its agreement with the transistors, the sequencer's testbenches and flow, and the open rows. Its table
comes from CI's whole sign-off run on commit e0d10bc, in which the CSA core is simulated from its
extracted layout and the other blocks from their schematics. In that run the channel reads 5.4 to
5.9 mV/fC at tt below 20 fC and at least 0.118 mV/fC up to 2 pC at every corner, with ENC of 253 to
303 e- rms, a peaking time of 1.03 us at tt, `ready` 18.15 us after `en` with the baseline settled at
tt and fast_hot, 1.67 mW active and 0.44 uA in power-down; the model agrees with the transistors within
0.71 of its tolerance at every corner. The core's own configuration,
`signoff run signoff/csa_core.toml`, passes DRC, LVS, extraction and its loop row. Every unmet row is
listed with its reason in `signoff/pending`.

The locked corners cross process with supply and temperature one way only. `make crossed` runs the
shortest bench of each block at ten more crossings (`corners/crossed.toml`: slow and fast at the
other supply and temperature ends, passives against transistors, and the kit's skewed sf and fs), about
an hour of CPU outside CI. Its results are in `doc/notes.rst`. In its run on commit 3e4d94b (CSA core
extracted, other blocks schematic) three crossings miss a row, and they are listed in `signoff/pending`:
the CSA loop in reset at sf with 1.62 V and 0 C (33 deg), and the output ceiling at fs with 1.98 V and
70 C (7.6 mV) and with high passives (31.6 mV). Three more missed in that run and are met since the
shaper's third stage runs at twice its impedance (`signoff sim` on 4ee0a38): peaking with high passives
(1.284 us) and the least slope with low passives (0.108 mV/fC) and at fs with 1.62 V and 0 C
(0.109 mV/fC).

![Shaper peak against charge at tt, transistors and model](doc/figures/transfer_tt.png)

![The drawn CSA core](doc/figures/csa_core_layout.png)

## Use

```
make channel CORNER=tt     # pulses from 0.5 fC to 2 pC at one corner: prints the peaks, plots build/figures
make test                  # the project's test command: unit tests, then signoff run on every configuration
```

`make bench BENCH=enc CORNER=slow_cold` runs one bench at one corner while designing, and `make
layout` draws the CSA core into `build/layout/csa_core.gds`. Three benches carry design data and no row:
`cap_cv` (the feedback capacitor's C-V), `hold` (the slow node's droop over 1 s of power-down) and
`shaper_tb` (the shaper alone: gain, peaking, swing, noise). Both commands install the Python packages
of `requirements.txt` on first use.

Longer runs stay out of CI and record their results: `make datasheet-figures` (the datasheet's curves
at tt), `make model-records` (the model over 200 charges and a 10 kHz pulse train) and `make crossed`
(the crossed corners). `make sequencer-bench` and `make sequencer-flow` run the sequencer's
testbenches and its OpenROAD flow alone.

## Tools

The project needs `signoff`, the sign-off command of this machine. It judges every row of the
specification at every corner, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`. The project also uses ngspice, OpenVAF,
Yosys (with `read_slang`), Icarus Verilog, OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME`,
KLayout's Python module, Magic, Netgen and the sky130A kit under `$PDK_ROOT`; Python measurements use
numpy and scipy, and the plots matplotlib. The wake-up and power benches run the sequencer's RTL in
Icarus through ngspice's d_cosim (`make sequencer-cosim`, a prerequisite of `make signoff`), and the
power-down bench runs its synthesized netlist of kit cells. `.ci/run` installs the Python packages and
checks that the tools are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block; `front.spice` and `channel.spice` are the levels above |
| `layout/` | the klayout.db script that draws the CSA core, and its PNG |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the Verilog-A model of the channel (`rappel_front.va` with the macro's pins, `rappel_channel.va` driven by the sequencer) |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that reads violations and slack |
| `corners/` | the configuration of the crossed corners, run outside CI |
| `benches/` | one ngspice deck per specification row, with shared host fixtures (`host.inc`, `acquire.inc`, `logic.inc`, `cosim.inc`, `sequencer.inc`, `held.inc`), and the sequencer's testbench around the model (`seq_model.sp`) |
| `meas/` | measurements run after each bench (peaks, settling, supply, phase margin, ENC, C-V), the model's fit and agreement (`agree.py`) and the sequencer's testbenches (`seq.py`) |
| `scripts/` | sequencer synthesis, the datasheet's figures and table, the model's long records |
| `signoff/` | the channel's and the core's configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the sequencer; test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the design review table, figures |
