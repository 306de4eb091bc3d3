PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS = $(wildcard signoff/*.toml)
CORNER ?= tt
BENCH ?= pulse

.PHONY: all test pytest signoff channel bench plots clean
PYTHON_DEPS = build/python-deps.stamp

all: sequencer-netlist

include scripts/sequencer.mk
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
	python3 scripts/plot_pulses.py build/signoff/rappel.sim.mono/spec/mono/$(CORNER) doc/figures/pulses_$(CORNER).png

clean:
	rm -rf build
