# SIMREL make targets. Simulations go through `signoff sim` (the project's sign-off command), which
# supplies the kit's models, the corners and the cells; results land in build/.
SIGNOFF ?= signoff
CFG     := signoff/simrel.toml
PYTHON  ?= python3
JOBS    ?= 8
GDS     := build/gds/simrel_core.gds

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all typ sweep corners mc crossings plots test signoff layout pex model-check clean

all: test

# The main job: the whole circuit at typical, codes 110, 182 and 254, printing each frequency. signoff
# sim judges every row of the bench at every code given (f254 at 110 too), so its exit status is not
# ours: we pass when all three frequencies are measured and func_typ is met.
typ: $(GDS)
	@mkdir -p build
	@$(SIGNOFF) sim $(CFG) osc --corner tt --at code=110,182,254 --samples 0 -j $(JOBS) --out build/typ > build/typ.log 2>&1; \
	  grep -E '^osc tt code=' build/typ.log | sed -E 's/^(osc tt code=[0-9]+)[^:]*:.*(freq_khz=[^,]*).*(freq_err_pct=[^,]*).*/\1: \2, \3/'; \
	  test "$$(grep -c '^osc tt code=.*freq_khz=' build/typ.log)" -eq 3 && grep -q '^row func_typ, met' build/typ.log \
	  || { echo "make typ: a frequency is missing or func_typ is not met (build/typ.log)"; exit 1; }

# Frequency against code at typical, 64 to 255 (whole circuit, schematic). As with typ, we pass when
# every code's frequency is measured.
SWEEP_CODES := 64,110,146,182,218,254,255
sweep: $(GDS)
	@mkdir -p build
	@$(SIGNOFF) sim $(CFG) osc --corner tt --at code=$(SWEEP_CODES) --samples 0 -j $(JOBS) --out build/sweep > build/sweep.log 2>&1; \
	  grep -E '^osc tt code=' build/sweep.log | sed -E 's/^(osc tt code=[0-9]+)[^:]*:.*(freq_khz=[^,]*).*(freq_err_pct=[^,]*).*/\1: \2, \3/'; \
	  test "$$(grep -c '^osc tt code=.*freq_khz=' build/sweep.log)" -eq 7 \
	  || { echo "make sweep: a frequency is missing (build/sweep.log)"; exit 1; }

# Every whole-circuit bench at the three corners of the specification.
corners: $(GDS)
	$(SIGNOFF) sim $(CFG) osc startup psens powerup ota_loop jitter --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/corners

# Mismatch: the DAC's steps over 40 samples and the frequency at code 254 over 10, at typical.
mc: $(GDS)
	$(SIGNOFF) sim $(CFG) dac_dc --corner tt --samples 40 -j $(JOBS) --out build/mc_dac
	$(SIGNOFF) sim $(CFG) osc --corner tt --at code=254 --samples 10 -j $(JOBS) --out build/mc_osc

# Each block's shortest bench once at the crossings of supply, temperature and passives (not in CI).
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs
crossings: $(GDS)
	$(SIGNOFF) sim benches/crossings.toml dac_dc cmp_step sci_update ota_loop latch_seq leak --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# The datasheet's start-up plot from the waveforms of the last sign-off run (make signoff first).
plots:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py build/signoff/simrel/spec "$(RUN)"

# The project's own tests (measurement code).
test:
	@$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

# The whole sign-off, as CI runs it.
signoff:
	$(SIGNOFF) run $(CFG)

# The core's layout: GDS for the sign-off (never committed) and the picture in doc/.
layout:
	$(PYTHON_EXE) layout/simrel_core.py $(GDS)
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/layout.png

# The whole-circuit benches simulate the extracted core, so they need its GDS.
$(GDS): layout/simrel_core.py spice/simrel_core.spice spice/simrel_tcap.spice spice/simrel_cmp.spice spice/simrel_sci.spice spice/simrel_ota.spice
	$(PYTHON_EXE) layout/simrel_core.py $(GDS)

# The core's extracted netlist (build/extracted/simrel_core.spice).
pex: $(GDS)
	$(SIGNOFF) extract signoff/simrel_core.toml simrel_core

# Not built yet, as listed in signoff/pending.
model-check:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
