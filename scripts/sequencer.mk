SEQUENCER_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQUENCER_MODELS = $(SEQUENCER_CELLS)/primitives.v $(SEQUENCER_CELLS)/sky130_fd_sc_hd.v

.PHONY: sequencer-netlist sequencer-update sequencer-cosim sequencer-bench sequencer-test

# abc hangs under a long TMPDIR
sequencer-netlist:
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -p "tcl scripts/synth_sequencer.tcl build/seq/wake_sequencer.spice build/seq/wake_sequencer.v"
	grep -m1 'cells$$' build/seq/wake_sequencer.stat

# the committed netlist is the one signoff simulates; signoff checks it against a fresh build
sequencer-update: sequencer-netlist
	cp build/seq/wake_sequencer.spice analog/wake_sequencer.spice

# the wakeup and power benches run the rtl in icarus through ngspice's d_cosim
sequencer-cosim: build/seq/wake_sequencer_cosim.vvp

build/seq/wake_sequencer_cosim.vvp: rtl/wake_sequencer.sv benches/wake_sequencer_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wake_sequencer_cosim -o $@ $(SEQUENCER_MODELS) $^

build/seq/wake_sequencer_tb.vvp: rtl/wake_sequencer.sv tests/sequencer/wake_sequencer_tb.sv
	mkdir -p build/seq
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wake_sequencer_tb -o $@ $(SEQUENCER_MODELS) $^

# the icarus bench, then the rtl waking the verilog-a channel in ngspice
sequencer-bench: build/seq/wake_sequencer_tb.vvp build/seq/wake_sequencer_cosim.vvp
	python3 -m meas.seq

sequencer-test:
	python3 -m pytest -q tests/test_sequencer.py
