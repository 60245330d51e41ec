# Mimbiq
PYTHON ?= python3
CONFIG := signoff/mimbiq.toml

.PHONY: all deps filter test corners

all: filter

# install the Python packages the benches import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# run the filter at typical and print its response
filter: deps
	signoff sim $(CONFIG) ac --corner tt --samples 0

# run the measurement tests and the whole sign-off
test: deps
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# run every bench at every corner, outside CI
corners: deps
	signoff sim $(CONFIG) ac trim noise thd osc power xloop vrloop --samples 0 --out build/corners
