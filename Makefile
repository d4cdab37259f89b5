# Hunil receiver: build, tests and sign-off runs

PYTHON ?= /usr/bin/python3
CORNER ?= tt
JOBS ?= 4
BUILD := build

.PHONY: all rtl layout stimulus rx held trim sweep crossings model-ber trim-yield drift-record wake-record blocker-record trace-1mv test datasheet-plots signoff clean

all: rtl

# trim logic for d_cosim
rtl: $(BUILD)/rtl/hunil_trim_cosim.vvp

$(BUILD)/rtl/hunil_trim_cosim.vvp: benches/hunil_trim_cosim.sv rtl/hunil_trim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s hunil_trim_cosim -o $@ $^

# decision path GDS from the Magic script; Magic exits 0 after a Tcl error, so the
# script exits 1 itself and every GDS is checked
LAYOUT_CELLS := hunil_phase_detector hunil_filter hunil_comparator
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/decision_path.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	  test -s $(BUILD)/layout/$$cell.gds || { echo "layout: no $$cell.gds"; exit 1; }; \
	done

# generated bench stimulus (committed)
stimulus:
	$(PYTHON) scripts/rx_stimulus.py --output benches/rx_stimulus.spice
	$(PYTHON) scripts/rx_stimulus.py --start-ns 3000 --output benches/held_stimulus.spice

# the receiver at one corner
rx: rtl layout
	signoff sim signoff/hunil.toml rx --corner $(CORNER) --samples 0

held: layout
	signoff sim signoff/hunil.toml held --corner $(CORNER) --samples 0

trim: rtl layout
	signoff sim signoff/hunil.toml trim --corner $(CORNER) --samples 0

sweep: layout
	signoff sim signoff/hunil.toml sweep --corner $(CORNER) --samples 0

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: rtl layout
	bash scripts/crossings.sh runs/crossings.md

# bit error rate against amplitude from the chip-level model, outside CI
model-ber:
	$(PYTHON) scripts/model_ber.py --jobs $(JOBS)

# trim searches through the logic over parts drawn from the model's ring tables and the ring's mismatch
TABLES ?= model/parameters

trim-yield:
	$(PYTHON) scripts/trim_yield.py --tables $(TABLES) --mismatch runs/ring_mismatch_tt.txt \
	  --parts 500 --seed 1 --work $(BUILD)/trim_yield --output runs/trim_yield.md

# drift at the corners CI leaves out, one run after the other, about 15 CPU minutes each
drift-record: rtl layout
	$(PYTHON) scripts/drift_record.py --corners ss_cold ff_hot --output runs/drift.md

# shortest wake-up that still receives the PRBS at 5 mV, each corner at its own searched code, outside CI
wake-record: rtl layout
	$(PYTHON) scripts/error_sweep.py --bench rx --parameter wake_us --values 1 0.5 --unit us --fixed vin_mv=5 \
	  --corners tt ss_cold ff_hot --holds smallest --jobs $(JOBS) --work $(BUILD)/wake \
	  --title "Shortest wake-up" \
	  --about "Each run is the rx deck at 5 mV: the trim search, 2 us or more of standby, en up wake_us before the preamble, then 32 bits of PRBS7." \
	  --output runs/wake.md

# largest blockers at 13.56 and 100 MHz with no bit error at tt, in 2 dB steps against the 60 MHz tone at rx_in, outside CI
BLOCKER_13_DB := 6 8 10 12 14 16 18 20 22 24
BLOCKER_100_DB := -12 -10 -8 -6 -4 -2 0 2 4 6

blocker-record: layout
	$(PYTHON) scripts/error_sweep.py --bench blocker --parameter blocker_db --values $(BLOCKER_13_DB) --unit dB \
	  --fixed blocker_mhz=13.56 --corners tt --holds largest --jobs $(JOBS) --work $(BUILD)/blocker_13 \
	  --title "Largest 13.56 MHz blocker" \
	  --about "Each run is the blocker deck at 5 mV and the stored tt code, the blocker's peak at rx_in blocker_db over the 60 MHz tone's." \
	  --output runs/blocker_13.md
	$(PYTHON) scripts/error_sweep.py --bench blocker --parameter blocker_db --values $(BLOCKER_100_DB) --unit dB \
	  --fixed blocker_mhz=100 --corners tt --holds largest --jobs $(JOBS) --work $(BUILD)/blocker_100 \
	  --title "Largest 100 MHz blocker" \
	  --about "Each run is the blocker deck at 5 mV and the stored tt code, the blocker's peak at rx_in blocker_db over the 60 MHz tone's." \
	  --output runs/blocker_100.md

# the 1 mV receive runs traced bit by bit: limiter swing, ring lock and filter level, outside CI
trace-1mv: rtl layout
	bash scripts/trace_1mv.sh runs/trace_1mv.md

# unit tests of the project's own scripts; pytest comes into a local environment if the system lacks it
VENV := $(BUILD)/venv

$(VENV)/ready:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -c "import pytest" 2>/dev/null || $(VENV)/bin/pip install --quiet pytest
	touch $@

test: rtl $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# datasheet plots from the records in runs/; matplotlib comes into the local environment if the system lacks it
datasheet-plots: $(VENV)/ready
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/pip install --quiet matplotlib
	$(VENV)/bin/python scripts/datasheet_plots.py

# every check of every configuration
signoff: rtl layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
