# =============================================================================
# Makefile    build, simulate and sign off spuribias
# =============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS     := build/signoff/spuribias.sim.powerup/spec/powerup
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_LAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test pytest signoff layout layout-plots headroom crossings mismatch-corners plots clean

# ---- whole circuit at tt ----------------------------------------------------
all:
	$(SIGNOFF) sim signoff/spuribias.toml powerup --corner tt
	$(PYTHON) -m measure.post powerup $(RUNS)/tt

# ---- drawn blocks -------------------------------------------------------------
# Each script draws its block in the current folder and writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no $@ written"; exit 1; }

layout-plots: layout
	$(PYTHON_LAYOUT) doc/layout_png.py build/layout doc

# ---- tests and sign-off -----------------------------------------------------
test: layout pytest signoff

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
	$(SIGNOFF) sim signoff/spuribias.toml headroom --corner ss_cold --schematic | tee -a runs/headroom_ss_cold.txt

# the locked corners crossed with the other end of the temperature range, and
# with the other end of the passive corners
crossings:
	mkdir -p runs
	echo "# make crossings: locked corners at the other temperature; each run names its netlists" > runs/crossings.txt
	@set -e; for bench in powerup line step; do \
	    for cross in "ss_cold temp=70" "ff_hot temp=0"; do \
	        set -- $$cross; \
	        echo "== $$bench --corner $$1 --at $$2" | tee -a runs/crossings.txt; \
	        $(SIGNOFF) sim signoff/spuribias.toml $$bench --corner $$1 --at $$2 \
	            --out build/crossings/$$bench | tee -a runs/crossings.txt; \
	    done; \
	done
	@set -e; for block in core:core_alone startup:startup_alone cascode:cascode_alone; do \
	    set -- $$(echo $$block | tr : ' '); \
	    for cross in "ss_cold temp=70" "ff_hot temp=0"; do \
	        echo "== $$2 --corner $${cross% *} --at $${cross#* }" | tee -a runs/crossings.txt; \
	        $(SIGNOFF) sim signoff/spuribias_$$1.toml $$2 --corner $${cross% *} --at $${cross#* } \
	            --out build/crossings/$$2 | tee -a runs/crossings.txt; \
	    done; \
	done
	echo "# make crossings: ss with low res and cap, ff with high; each run names its netlists" > runs/crossings_cap.txt
	@set -e; for bench in powerup line step supply_ac; do \
	    for corner in ss_cold_lowcap ff_hot_highcap; do \
	        echo "== $$bench --corner $$corner" | tee -a runs/crossings_cap.txt; \
	        $(SIGNOFF) sim runs/crossing_cap.toml $$bench --corner $$corner \
	            --out build/crossings/cap_$$bench | tee -a runs/crossings_cap.txt; \
	    done; \
	done

# 30 mismatch samples of the power-up at both extreme corners; a sample that
# does not start or settle is recorded and fails the target
mismatch-corners:
	mkdir -p runs build/mismatch
	echo "# make mismatch-corners: powerup, 30 samples a corner; each run names its netlists" > runs/mismatch_corners.txt
	@status=0; for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/spuribias.toml powerup --corner $$corner --samples 30 -j 4 \
	        --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1 || status=1; \
	    tail -n 1 build/mismatch/$$corner.log | tee -a runs/mismatch_corners.txt; \
	    $(PYTHON) -m measure.samples build/mismatch/$$corner/spec/powerup $$corner \
	        | tee -a runs/mismatch_corners.txt || status=1; \
	done; exit $$status

plots:
	$(SIGNOFF) sim signoff/spuribias.toml powerup --corner tt
	$(SIGNOFF) sim signoff/spuribias.toml drift --corner tt
	$(PYTHON) doc/plots.py build/signoff doc

clean:
	rm -rf build
