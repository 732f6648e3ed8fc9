# =============================================================================
# Makefile    build, simulate and sign off spuribias
# =============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS     := build/signoff/spuribias.sim.powerup/spec/powerup

.PHONY: all test pytest signoff headroom clean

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
	$(SIGNOFF) sim signoff/spuribias.toml headroom --corner ss_cold | tee runs/headroom_ss_cold.txt

clean:
	rm -rf build
