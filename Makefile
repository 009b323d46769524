# ----------------------------------------------------------------------------
# Makefile  azowellbias builds, benches and recorded runs
# ----------------------------------------------------------------------------
CONFIG      := signoff/azowellbias.toml
CELLS       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON      ?= python3
KLAYOUT_RUN ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -b -r)
JOBS        ?= 8
export TMPDIR := /tmp

.PHONY: all logic layout layout-image loop characterise sequencing mismatch-slow-cold crossings test signoff check clean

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

# ---- layout -----------------------------------------------------------------
# The scripts import klayout, which $(PYTHON_EXE) has where it is set. Without
# it they run inside KLayout, which passes them no arguments, so both write
# to their default paths.
layout: build/gds/ota.gds

build/gds/ota.gds: layout/ota.py
	$(KLAYOUT_RUN) layout/ota.py

# Refreshes the committed picture of the drawn ota
layout-image: build/gds/ota.gds layout/ota_png.py
	$(KLAYOUT_RUN) layout/ota_png.py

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

# Supplies in the wrong order, EN low and high (design review R6)
sequencing: logic
	signoff sim $(CONFIG) sequencing --corner typ
	signoff sim $(CONFIG) sequencing --corner slow_cold
	signoff sim $(CONFIG) sequencing --corner fast_hot

# Twenty fixed-seed mismatch samples of the whole loop at slow_cold, where the
# monitor signal is smallest (design review R4 and R7)
mismatch-slow-cold: logic
	signoff sim -j $(JOBS) --out build/mismatch $(CONFIG) loop --corner slow_cold --samples 20 --at ibias_scale=1
	@for log in build/mismatch/spec/loop/slow_cold_ibias_scale_1.0/run.log build/mismatch/spec/loop/slow_cold_ibias_scale_1.0_sample_*/run.log; do \
	  run=$$(basename $$(dirname $$log)); \
	  printf '%s' "$$run:"; \
	  for name in leak_ratio bias_max_mv settle_ms up_at_done iup_done_na; do \
	    value=$$(sed -n "s/^$$name = //p" $$log); \
	    test -n "$$value" || { echo " no $$name"; exit 1; }; \
	    printf ' %s %s' $$name "$$value"; \
	  done; \
	  echo; \
	done

# The blocks' short benches at the corner crossings, and the loop at typ at 0
# and 70 C (not in CI). slow_cold is already ss at 1.08 V and 0 C.
CROSSINGS := signoff/crossings/azowellbias-crossings.toml
crossings: logic
	signoff sim -j $(JOBS) --samples 0 --out build/crossings $(CROSSINGS) comparator pump driver driver_loop ota_loop monitor startup reference --corner ff_low_supply,ss_passives_bcs,ff_passives_wcs
	signoff sim -j $(JOBS) --out build/crossings-loop $(CROSSINGS) loop --corner typ_cold,typ_hot --at ibias_scale=1

# ---- tests and sign-off -----------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	signoff run $(CONFIG)

# Every configuration in signoff/, then the measurement tests. Only a last
# line of SIGNOFF PASS is signed off; OPEN passes here while its misses are
# all on signoff/pending, which is printed first.
check: logic layout
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config > $$log 2>&1; code=$$?; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' && test $$code -eq 0 || status=1; \
	done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
