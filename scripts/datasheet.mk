DATASHEET_RUNS = build/figures
DATASHEET_AGREE = $(DATASHEET_RUNS)/agree/spec/agree/tt
DATASHEET_SIM = signoff sim signoff/rappel.toml --samples 0 -j 1
DATASHEET_CDET = 5p,10p,20p,40p
DATASHEET_CV_CORNERS = tt slow_cold fast_hot

.PHONY: datasheet-figures model-records datasheet-agree datasheet-mono datasheet-cap-cv datasheet-enc \
	datasheet-wakeup

# the datasheet's figures at tt, transistors and model, with their numbers in build/figures/summary.txt
datasheet-figures: datasheet-agree datasheet-mono datasheet-cap-cv datasheet-enc datasheet-wakeup
	python3 scripts/datasheet_figures.py $(DATASHEET_RUNS) $(DATASHEET_AGREE) doc/figures \
	  $(DATASHEET_RUNS)/summary.txt

# records too long for ci, on the model as agree fits it in the same make run
model-records: datasheet-agree
	python3 scripts/model_records.py $(DATASHEET_AGREE) build/model doc/figures

# signoff sim also exits 1 when a row misses its bar: the model agreement, enc at 40 pF, the empty wake-up.
# Those runs go on, and the scripts fail on any record that a failed run left out.
datasheet-agree: $(PYTHON_DEPS) layout
	rm -rf $(DATASHEET_RUNS)/agree
	-$(DATASHEET_SIM) agree --corner tt --out $(DATASHEET_RUNS)/agree

datasheet-mono: $(PYTHON_DEPS) layout
	rm -rf $(DATASHEET_RUNS)/mono
	$(DATASHEET_SIM) mono --corner tt --out $(DATASHEET_RUNS)/mono

# one corner per run: over corners of different supplies, signoff asks the deck to use {vdd}
datasheet-cap-cv: $(PYTHON_DEPS)
	for corner in $(DATASHEET_CV_CORNERS); do \
	  rm -rf $(DATASHEET_RUNS)/cap_cv.$$corner && \
	  $(DATASHEET_SIM) cap_cv --corner $$corner --out $(DATASHEET_RUNS)/cap_cv.$$corner || exit 1; \
	done

# temp=27 in place of the enc row's 0 and 70 C
datasheet-enc: $(PYTHON_DEPS) layout
	rm -rf $(DATASHEET_RUNS)/enc
	-$(DATASHEET_SIM) enc --corner tt --at temp=27 --at cdet=$(DATASHEET_CDET) --out $(DATASHEET_RUNS)/enc

# the default leakage in place of the leakage rows' 0 and 50 nA
datasheet-wakeup: $(PYTHON_DEPS) layout sequencer-cosim
	rm -rf $(DATASHEET_RUNS)/wakeup
	-$(DATASHEET_SIM) wakeup --corner tt --at ileak=1e-9 --out $(DATASHEET_RUNS)/wakeup
