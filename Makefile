# ----------------------------------------------------------------------------
# Makefile  azowellbias builds, benches and recorded runs
# ----------------------------------------------------------------------------
CONFIG   := signoff/azowellbias.toml
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
export TMPDIR := /tmp

.PHONY: all logic loop characterise test signoff clean

# Whole loop at the typical corner, with its figures
all: logic loop

loop: logic
	signoff sim $(CONFIG) loop --corner typ

# ---- control logic ----------------------------------------------------------
logic: build/logic/bias_control.spice

build/logic/bias_control.json: rtl/bias_control.sv flow/synth.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/bias_control.spice: build/logic/bias_control.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(CELLS) bias_control $@

# Refreshes the committed copy that the top level includes
spice/bias_control.spice: build/logic/bias_control.spice
	cp $< $@

# ---- recorded runs ----------------------------------------------------------
# Sense unit split at 0, 27 and 70 C at every corner
characterise:
	@for corner in typ slow_cold fast_hot; do \
	  signoff sim $(CONFIG) characterise --corner $$corner --at temp=0,27,70 > /dev/null || exit 1; \
	  for temp in 0.0 27.0 70.0; do \
	    log=build/signoff/azowellbias.sim.characterise/spec/characterise/$${corner}_temp_$$temp/run.log; \
	    test -s $$log || { echo "no log for $$corner $$temp"; exit 1; }; \
	    echo "== $$corner $$temp C"; \
	    grep -E '^(channel|junction|gidl|gate|min_|s_mv|stack|crossing|cross_over|monitor_null)' $$log || exit 1; \
	  done; \
	done

# ---- tests and sign-off -----------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
