# SIMREL make targets. Simulations go through `signoff sim` (the project's sign-off command), which
# supplies the kit's models, the corners and the cells; results land in build/.
SIGNOFF ?= signoff
CFG     := signoff/simrel.toml
PYTHON  ?= python3
JOBS    ?= 8

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all typ sweep corners mc test signoff layout pex model-check clean

all: test

# The main job: the whole circuit at typical, codes 110, 182 and 254, printing each frequency.
typ:
	$(SIGNOFF) sim $(CFG) osc --corner tt --at code=110,182,254 --samples 0 -j $(JOBS) --out build/typ

# Frequency against code at typical, 64 to 255 (whole circuit, schematic; 58 periods a code).
sweep:
	$(SIGNOFF) sim $(CFG) osc --corner tt --at code=64,110,146,182,218,254,255 --samples 0 -j $(JOBS) --out build/sweep

# Every whole-circuit bench at the three corners of the specification.
corners:
	$(SIGNOFF) sim $(CFG) osc startup psens powerup ota_loop jitter --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/corners

# Mismatch: the DAC's steps over 40 samples and the frequency at code 254 over 10, at typical.
mc:
	$(SIGNOFF) sim $(CFG) dac_dc --corner tt --samples 40 -j $(JOBS) --out build/mc_dac
	$(SIGNOFF) sim $(CFG) osc --corner tt --at code=254 --samples 10 -j $(JOBS) --out build/mc_osc

# The project's own tests (measurement code).
test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off, as CI runs it.
signoff:
	$(SIGNOFF) run $(CFG)

# The core's layout: GDS for the sign-off (never committed) and the picture in doc/.
layout:
	$(PYTHON_EXE) layout/simrel_core.py build/gds/simrel_core.gds
	$(PYTHON_EXE) layout/picture.py build/gds/simrel_core.gds doc/layout.png

# The core's extracted netlist (build/extracted/simrel_core.spice).
pex: layout
	$(SIGNOFF) extract signoff/simrel_core.toml simrel_core

# Not built yet, as listed in signoff/pending.
model-check:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
