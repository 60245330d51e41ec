# Mimbiq
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/mimbiq.toml
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CORNERS := tt ss_cold ff_hot
CROSSING_BENCHES := ac osc thd xloop xstep vrloop psrr

.PHONY: all deps layout layout-plot model filter test corners crossings mismatch osc-codes \
	counter flow model-sweeps plots

all: filter

# install the Python packages the benches import, in a virtual environment
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/.installed

# draw stage1 in batch Magic; the script deletes its old GDS first, so a failed run leaves none
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/stage1.gds: layout/stage1.tcl
	mkdir -p build/layout
	$(MAGIC) layout/stage1.tcl > build/layout/stage1.log 2>&1 < /dev/null
	@if grep -q "^Error" build/layout/stage1.log || [ ! -s $@ ]; then \
	    echo "stage1 layout failed, see build/layout/stage1.log"; rm -f $@; exit 1; fi

layout: build/layout/stage1.gds

# plot the drawn stage1 for the documents, with KLayout's Python module
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/stage1.gds doc/stage1_layout.png

# compile the DVCCTA model for ngspice
build/model/dvccta.osdi: model/dvccta.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/dvccta.osdi

# run the filter at typical and print its response
filter: deps layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0

# run the measurement tests and the whole sign-off, the drawn stage1 first
test: deps layout model
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/stage1.toml
	$(SIGNOFF) run $(CONFIG)

# run every bench at every corner, outside CI
corners: deps layout
	$(SIGNOFF) sim $(CONFIG) ac trim noise thd osc power xloop xstep vrloop psrr --samples 0 --out build/corners

# run the oscillator at codes 0, 8 and 15 at each corner, outside CI
osc-codes: deps layout
	status=0; \
	for corner in $(CORNERS); do \
	    for code in 0 8 15; do \
	        $(SIGNOFF) sim $(CONFIG) osc --corner $$corner --at code=$$code --samples 0 \
	            --out build/osc-codes/$$corner-$$code || status=1; \
	    done; \
	done; \
	exit $$status

# run the benches at the crossings outside the corner table, outside CI
# Every crossing runs even when an earlier one misses a row, and the target fails at the end.
CROSSINGS := ff_hot:vdd=1.62:ff_hot-vdd1.62 ss_cold:vdd=1.98:ss_cold-vdd1.98 \
	ss_cold:temp=85:ss_cold-85C ff_hot:temp=-40:ff_hot-m40C
crossings: deps layout
	status=0; \
	for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; rest=$${crossing#*:}; \
	    echo "crossing $$corner $${rest%%:*}"; \
	    $(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner --at $${rest%%:*} --samples 0 \
	        --out build/crossings/$${rest#*:} || status=1; \
	done; \
	exit $$status

# run ac and vrloop on the eight fixed mismatch seeds at typical, outside CI
mismatch: deps layout
	$(SIGNOFF) sim $(CONFIG) ac vrloop --corner tt --samples 8 --out build/mismatch

# run the period counter bench alone: the Icarus cases, the reset test and the counter in d_cosim
counter: deps layout model
	$(SIGNOFF) sim $(CONFIG) counter --samples 0 --out build/counter

# run the period counter through the stock OpenROAD flow and time it at the slow and fast corners
flow:
	python3 flow/run.py

# run the model's 16-code trim sweep and THD against amplitude at each corner, outside CI
model-sweeps: deps layout model
	status=0; \
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --at sweep=1 --samples 0 \
	        --out build/model-sweeps/$$corner > build/model-sweeps-$$corner.txt 2>&1 || status=1; \
	done; \
	exit $$status

# draw the datasheet plots into doc/plots from the results under PLOT_DATA
PLOT_DATA ?= build
plots: deps
	$(PYTHON) -m pip install --quiet -r doc/requirements.txt
	$(PYTHON) doc/plots/plot.py $(PLOT_DATA) doc/plots
