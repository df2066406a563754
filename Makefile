IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
IVFLAGS := -g2012 -Wall -Wno-timescale
CONFIG := signoff/varbic.toml
export TMPDIR ?= /tmp

TOOLS := $(IVERILOG) $(VVP) $(NGSPICE) $(PYTHON) $(SIGNOFF)

.PHONY: all check-env cosim sim test test-own test-logic test-decks signoff headroom offset200 clean

all: cosim

# ENVIRONMENT
check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must hold sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "error: no sky130A models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done

# LOGIC FOR D_COSIM
cosim: build/cosim/control_cosim.vvp

build/cosim/control_cosim.vvp: rtl/control_cosim.sv rtl/control.sv | check-env
	mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s control_cosim -o $@ $^

build/tests/control_tb.vvp: rtl/control.sv tests/control_tb.sv | check-env
	mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s control_tb -o $@ $^

# WHOLE CHAIN AT TYPICAL
sim: cosim
	$(SIGNOFF) sim $(CONFIG) chain --corner tt | tee build/sim.log
	@grep -q "trim_cycles=" build/sim.log

# PROJECT TESTS
test-own: test-logic test-decks
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-logic: build/tests/control_tb.vvp
	$(VVP) -n $<

test-decks: cosim
	$(PYTHON) tests/decks.py

# SIGN-OFF
# every configuration in signoff/, the included limits aside
signoff: cosim
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "--- signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: test-own signoff

# RECORDED RUNS
headroom: cosim
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold --out build/headroom | tee runs/headroom.txt

offset200: cosim
	mkdir -p runs
	for corner in ss_cold ss_hot; do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 200 --out build/offset200_$$corner \
	    | tee runs/offset200_$$corner.txt; \
	done

clean:
	rm -rf build spec
