.PHONY: sequencer-flow

# the sequencer through the kit's OpenROAD flow in build/flow: violations and slack at slow and fast
sequencer-flow:
	python3 flow/run.py
