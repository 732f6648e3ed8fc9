# =============================================================================
# Makefile    build, simulate and sign off spuribias
# =============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS     := build/signoff/spuribias.sim.powerup/spec/powerup

.PHONY: all test pytest signoff headroom crossings plots clean

# ---- whole circuit at tt ----------------------------------------------------
all:
	$(SIGNOFF) sim signoff/spuribias.toml powerup --corner tt
	$(PYTHON) -m measure.post powerup $(RUNS)/tt

# ---- tests and sign-off -----------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

# ---- records outside CI -------------------------------------------------------
headroom:
	mkdir -p runs
	echo "# make headroom: headroom bench at ss_cold, schematic netlists" > runs/headroom_ss_cold.txt
	$(SIGNOFF) sim signoff/spuribias.toml headroom --corner ss_cold | tee -a runs/headroom_ss_cold.txt

# the locked corners crossed with the other end of the temperature range
crossings:
	mkdir -p runs
	echo "# make crossings: locked corners at the other temperature, schematic netlists" > runs/crossings.txt
	@set -e; for bench in powerup line step; do \
	    for cross in "ss_cold temp=70" "ff_hot temp=0"; do \
	        set -- $$cross; \
	        echo "== $$bench --corner $$1 --at $$2" | tee -a runs/crossings.txt; \
	        $(SIGNOFF) sim signoff/spuribias.toml $$bench --corner $$1 --at $$2 \
	            --out build/crossings/$$bench | tee -a runs/crossings.txt; \
	    done; \
	done

plots:
	$(SIGNOFF) sim signoff/spuribias.toml powerup --corner tt
	$(SIGNOFF) sim signoff/spuribias.toml drift --corner tt
	$(PYTHON) doc/plots.py build/signoff doc

clean:
	rm -rf build
