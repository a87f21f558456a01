# SIMREL make targets. Simulations go through `signoff sim` (the project's sign-off command), which
# supplies the kit's models, the corners and the cells; results land in build/.
SIGNOFF ?= signoff
CFG     := signoff/simrel.toml
PYTHON  ?= python3
JOBS    ?= 8
GDS     := build/gds/simrel_core.gds
LATCH_GDS := build/gds/simrel_latch.gds
DAC_GDS := build/gds/simrel_dac.gds
DAC_MERGED := build/extracted/simrel_dac_merged.spice
CORE_MERGED := build/extracted/simrel_core_merged.spice
LATCH_MERGED := build/extracted/simrel_latch_merged.spice
TOP_GDS := build/gds/simrel.gds
# Each whole-circuit netlist: parallel units merged, dummies dropped, and couplings under 0.5 fF between
# signal nets lumped to vss at both ends (design notes, "Simulation cost", attempt 5)
MERGE   := $(PYTHON) layout/merge_units.py --lump 0.5
BLOCKS  := $(CORE_MERGED) $(LATCH_MERGED) $(DAC_MERGED)

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all typ sweep sweep-spice corners mc crossings heldout plots test signoff layout latchup pex pex-top model-check model-params clean

all: test

# The main job: the whole circuit at typical, codes 110, 182 and 254, printing each frequency. signoff
# sim judges every row of the bench at every code given (f254 at 110 too), so its exit status is not
# ours: we pass when all three frequencies are measured and func_typ is met.
typ: $(BLOCKS)
	@mkdir -p build
	@$(SIGNOFF) sim $(CFG) osc --corner tt --at code=110,182,254 --samples 0 -j $(JOBS) --out build/typ > build/typ.log 2>&1; \
	  grep -E '^osc tt code=' build/typ.log | sed -E 's/^(osc tt code=[0-9]+)[^:]*:.*(freq_khz=[^,]*).*(freq_err_pct=[^,]*).*/\1: \2, \3/'; \
	  test "$$(grep -c '^osc tt code=.*freq_khz=' build/typ.log)" -eq 3 && grep -q '^row func_typ, met' build/typ.log \
	  || { echo "make typ: a frequency is missing or func_typ is not met (build/typ.log)"; exit 1; }

# The model's frequency at every code, from the committed parameters of a corner (make model-params
# writes them from block runs): one line a code with its error against N x 0.52 kHz.
CORNER ?= tt
sweep:
	@command -v iverilog > /dev/null || { echo "make sweep: needs Icarus Verilog (iverilog, vvp)"; exit 1; }
	@mkdir -p build
	@iverilog -g2012 -DSIMREL_PARAMS=\"$(CURDIR)/model/params/$(CORNER).svh\" -o build/sweep_$(CORNER).vvp \
	  model/simrel.sv model/tb_codes.sv
	@vvp -n build/sweep_$(CORNER).vvp > build/sweep_$(CORNER).log
	@echo "model, corner $(CORNER), parameters model/params/$(CORNER).svh"
	@awk '$$1 == "code" { n++; f = $$4; e = f > 0 ? sprintf("%+.3f%%", 100 * (f / ($$2 * 520) - 1)) : "stopped"; \
	  printf "code %3d  f %10.3f kHz  %s\n", $$2, f / 1e3, e } END { if (n != 256) { print "make sweep: " n " codes of 256"; exit 1 } }' \
	  build/sweep_$(CORNER).log

# The whole circuit at typical at a few codes from 64 to 255 (extracted core). As with typ, we pass
# when every code's frequency is measured.
SWEEP_CODES := 64,110,146,182,218,254,255
sweep-spice: $(BLOCKS)
	@mkdir -p build
	@$(SIGNOFF) sim $(CFG) osc --corner tt --at code=$(SWEEP_CODES) --samples 0 -j $(JOBS) --out build/sweep > build/sweep.log 2>&1; \
	  grep -E '^osc tt code=' build/sweep.log | sed -E 's/^(osc tt code=[0-9]+)[^:]*:.*(freq_khz=[^,]*).*(freq_err_pct=[^,]*).*/\1: \2, \3/'; \
	  test "$$(grep -c '^osc tt code=.*freq_khz=' build/sweep.log)" -eq 7 \
	  || { echo "make sweep-spice: a frequency is missing (build/sweep.log)"; exit 1; }

# Every whole-circuit bench at the three corners of the specification.
corners: $(BLOCKS)
	$(SIGNOFF) sim $(CFG) osc startup psens powerup ota_loop jitter --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/corners

# Mismatch: the DAC's steps over 40 samples and the frequency at code 254 over 10, at typical.
mc: $(BLOCKS)
	$(SIGNOFF) sim $(CFG) dac_dc --corner tt --samples 40 -j $(JOBS) --out build/mc_dac
	$(SIGNOFF) sim $(CFG) osc --corner tt --at code=254 --samples 10 -j $(JOBS) --out build/mc_osc

# Each block's shortest bench once at the crossings of supply, temperature and passives (not in CI).
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs
crossings: $(BLOCKS)
	$(SIGNOFF) sim benches/crossings.toml dac_dc cmp_step sci_update ota_loop latch_seq leak --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# Held-out whole-circuit cases at typical that no row judges: code 0 for 1 ms, and the code stepping
# from 127 to 128 with b7 10 ns late (not in CI).
heldout: $(BLOCKS)
	$(SIGNOFF) sim benches/heldout.toml code0 codestep --corner tt --samples 0 -j $(JOBS) --out build/heldout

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

# The drawn blocks' layouts: GDS for the sign-off (never committed) and their pictures in doc/.
layout:
	$(PYTHON_EXE) layout/simrel_core.py $(GDS)
	$(PYTHON_EXE) layout/simrel_latch.py $(LATCH_GDS)
	$(PYTHON_EXE) layout/simrel_dac.py $(DAC_GDS)
	$(PYTHON_EXE) layout/simrel.py $(TOP_GDS)
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/layout.png
	$(PYTHON_EXE) layout/picture.py $(LATCH_GDS) doc/latch.png 1000 150
	$(PYTHON_EXE) layout/picture.py $(DAC_GDS) doc/dac.png 900 300
	$(PYTHON_EXE) layout/picture.py $(TOP_GDS) doc/top.png 1100 420

# LU.b for each part of every drawn cell's N+ active: within 20 um of a substrate tie. signoff's DRC runs
# the kit's deck, whose LU.b passes an N+ active polygon once any part of it is in reach of a tie; this
# check measures every part, and fails on any out of reach.
LAYOUTS := $(GDS) $(LATCH_GDS) $(DAC_GDS) $(TOP_GDS)
latchup:
	@for gds in $(LAYOUTS); do test -f $$gds || { echo "make latchup: no $$gds; make layout draws it"; exit 1; }; done
	$(PYTHON_EXE) layout/latchup.py $(LAYOUTS)

# The whole-circuit benches simulate the extracted core and latch, so they need their GDS.
$(GDS): layout/simrel_core.py spice/simrel_core.spice spice/simrel_tcap.spice spice/simrel_cmp.spice spice/simrel_sci.spice spice/simrel_ota.spice
	$(PYTHON_EXE) layout/simrel_core.py $(GDS)

$(LATCH_GDS): layout/simrel_latch.py layout/kit.py spice/simrel_latch.spice
	$(PYTHON_EXE) layout/simrel_latch.py $(LATCH_GDS)

# The whole-circuit benches simulate each block's extraction through layout/merge_units.py (MERGE above).
$(CORE_MERGED): $(GDS) layout/merge_units.py
	$(SIGNOFF) extract signoff/simrel_core.toml simrel_core
	$(MERGE) build/extracted/simrel_core.spice $(CORE_MERGED)

$(LATCH_MERGED): $(LATCH_GDS) layout/merge_units.py
	$(SIGNOFF) extract signoff/simrel_latch.toml simrel_latch
	$(MERGE) build/extracted/simrel_latch.spice $(LATCH_MERGED)

$(DAC_MERGED): $(DAC_GDS) layout/merge_units.py
	$(SIGNOFF) extract signoff/simrel_dac.toml simrel_dac
	$(MERGE) build/extracted/simrel_dac.spice $(DAC_MERGED)

$(DAC_GDS): layout/simrel_dac.py layout/simrel_latch.py layout/kit.py spice/simrel_dac.spice
	$(PYTHON_EXE) layout/simrel_dac.py $(DAC_GDS)

# The drawn blocks' extracted netlists (build/extracted/CELL.spice, Magic's, which the block
# configurations sign off), and each again through merge_units.py (CELL_merged.spice, which every
# whole-circuit run of simrel.toml takes): in the DAC each bit's units become one device of 2^k fingers.
pex: $(GDS) $(LATCH_GDS) $(DAC_GDS)
	$(SIGNOFF) extract signoff/simrel_core.toml simrel_core
	$(SIGNOFF) extract signoff/simrel_latch.toml simrel_latch
	$(SIGNOFF) extract signoff/simrel_dac.toml simrel_dac
	$(MERGE) build/extracted/simrel_core.spice $(CORE_MERGED)
	$(MERGE) build/extracted/simrel_latch.spice $(LATCH_MERGED)
	$(MERGE) build/extracted/simrel_dac.spice $(DAC_MERGED)

# The assembled top cell, extracted and merged the same way (simrel_merged.spice). A separate target,
# because only make layout draws the top and its GDS needs all three blocks. simrel_top.toml names the
# merged file through its `merged` entry, and signoff extract writes the file that a cell's extracted key
# names, so we clear the entry to get Magic's netlist.
pex-top:
	@test -f $(TOP_GDS) || { echo "make pex-top: no $(TOP_GDS); make layout draws it"; exit 1; }
	$(SIGNOFF) extract signoff/simrel_top.toml simrel -D merged=
	$(MERGE) build/extracted/simrel.spice build/extracted/simrel_merged.spice

# The model bench at typical: block runs, the model, and the whole circuit at codes 110, 182 and 254
# (about 8 CPU-minutes). Prints both frequencies and the error, and writes model/params/tt.svh again.
model-check: $(BLOCKS)
	@mkdir -p build model/params
	@$(SIGNOFF) sim $(CFG) model --corner tt --samples 0 -j $(JOBS) --out build/model-check > build/model-check.log 2>&1; \
	  line=$$(grep -E '^model tt: .*err_pct=' build/model-check.log) \
	  || { echo "make model-check: the model bench gave no figure (build/model-check.log)"; exit 1; }; \
	  for code in 110 182 254; do \
	    echo "$$line" | tr ',' '\n' | sed -nE "s/^ *(f_model|f_spice|err)_$$code(_khz|_pct)=(.*)/\1 \3/p" \
	      | paste -sd' ' | awk -v c=$$code '{ printf "code %d: model %s kHz, transistors %s kHz, error %s%%\n", c, $$2, $$4, $$6 }'; \
	  done; \
	  echo "$$line" | tr ',' '\n' | grep -E '^ *err_pct=' | sed 's/^ */worst error, model_match (limit +-1%): /'; \
	  cp build/model-check/spec/model/tt/tt.svh model/params/tt.svh && echo "wrote model/params/tt.svh"; \
	  grep -q '^row model_match, met' build/model-check.log

# The model's parameters at every corner from its block runs (model_codes, no whole-circuit run),
# written to model/params/CORNER.svh.
model-params: $(BLOCKS)
	@mkdir -p build model/params
	$(SIGNOFF) sim $(CFG) model_codes --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/model-params > build/model-params.log 2>&1 \
	  || grep -q '^row model_step' build/model-params.log
	for c in tt ss_cold ff_hot; do cp build/model-params/spec/model_codes/$$c/$$c.svh model/params/$$c.svh || exit 1; done
	@grep -E '^row model_step' build/model-params.log

clean:
	rm -rf build
