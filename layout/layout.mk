PYTHON_EXE ?= python3
LAYOUT_LYP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout layout-figure

layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/csa_core.py $@

# signoff reads the drawn core, which is never committed
signoff: layout

layout-figure: build/layout/csa_core.gds
	klayout -zz -r layout/figure.py -rd gds=$< -rd lyp=$(LAYOUT_LYP) -rd png=doc/figures/csa_core_layout.png
