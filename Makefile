PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS = $(wildcard signoff/*.toml)
CORNER ?= tt
BENCH ?= pulse

.PHONY: all test pytest signoff channel bench plots clean crossed
PYTHON_DEPS = build/python-deps.stamp

all: sequencer-netlist

include scripts/sequencer.mk
include flow/flow.mk
include scripts/datasheet.mk
-include layout/layout.mk

# python packages of the measurements and plots, installed once per build folder
$(PYTHON_DEPS): requirements.txt
	mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the test command of the project: unit tests, then every sign-off configuration whole
test: pytest signoff

pytest: $(PYTHON_DEPS)
	python3 -m pytest -q tests

signoff: $(PYTHON_DEPS) sequencer-netlist sequencer-cosim
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# one bench at one corner while designing
bench: $(PYTHON_DEPS) sequencer-cosim
	signoff sim signoff/rappel.toml $(BENCH) --corner $(CORNER)

# the channel at one corner: pulses from 1 fC to 2 pC, printed and plotted
channel: $(PYTHON_DEPS)
	signoff sim signoff/rappel.toml mono --corner $(CORNER)
	python3 scripts/plot_pulses.py build/signoff/rappel.sim.mono/spec/mono/$(CORNER) build/figures/channel_$(CORNER).png

# the shortest bench of each block at the crossings of corners/crossed.toml, outside ci (about an hour
# of cpu); one ngspice thread per run and JOBS runs at once
CROSSED_BENCHES = op csa_loop reset_loop shaper_loop pulse sens mono enc
CROSSED_CORNERS = ss_cold_high ss_hot_low ff_hot_low ff_cold_high ss_passives_low ff_passives_high \
	sf_cold_low sf_hot_high fs_cold_low fs_hot_high
JOBS ?= 8

crossed: $(PYTHON_DEPS) layout sequencer-cosim
	rm -rf build/crossed && mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim corners/crossed.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/crossed/$$0.$$1 > build/crossed/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	grep -h '^row' build/crossed/*.log | sort > build/crossed/rows.txt
	@echo "rows in build/crossed/rows.txt"

clean:
	rm -rf build
