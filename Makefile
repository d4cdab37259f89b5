# Hunil receiver: build, tests and sign-off runs

PYTHON ?= /usr/bin/python3
CORNER ?= tt
BUILD := build

.PHONY: all rtl stimulus rx trim sweep crossings test signoff clean

all: rtl

# trim logic for d_cosim
rtl: $(BUILD)/rtl/hunil_trim_cosim.vvp

$(BUILD)/rtl/hunil_trim_cosim.vvp: benches/hunil_trim_cosim.sv rtl/hunil_trim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s hunil_trim_cosim -o $@ $^

# generated bench stimulus (committed)
stimulus:
	$(PYTHON) scripts/rx_stimulus.py --output benches/rx_stimulus.spice

# the receiver at one corner
rx: rtl
	signoff sim signoff/hunil.toml rx --corner $(CORNER) --samples 0

trim: rtl
	signoff sim signoff/hunil.toml trim --corner $(CORNER) --samples 0

sweep:
	signoff sim signoff/hunil.toml sweep --corner $(CORNER) --samples 0

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: rtl
	sh scripts/crossings.sh runs/crossings.md

# unit tests of the project's own scripts; pytest comes into a local environment if the system lacks it
VENV := $(BUILD)/venv

$(VENV)/ready:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -c "import pytest" 2>/dev/null || $(VENV)/bin/pip install --quiet pytest
	touch $@

test: rtl $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# every check of every configuration
signoff: rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
