# Mimbiq
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/mimbiq.toml
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CORNERS := tt ss_cold ff_hot

.PHONY: all deps filter test corners osc-codes

all: filter

# install the Python packages the benches import, in a virtual environment
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/.installed

# run the filter at typical and print its response
filter: deps
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0

# run the measurement tests and the whole sign-off
test: deps
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# run every bench at every corner, outside CI
corners: deps
	$(SIGNOFF) sim $(CONFIG) ac trim noise thd osc power xloop vrloop --samples 0 --out build/corners

# run the oscillator at codes 0, 8 and 15 at each corner, outside CI
osc-codes: deps
	for corner in $(CORNERS); do \
	    for code in 0 8 15; do \
	        $(SIGNOFF) sim $(CONFIG) osc --corner $$corner --at code=$$code --samples 0 \
	            --out build/osc-codes/$$corner-$$code || exit 1; \
	    done; \
	done
