# =============================================================================
# Makefile    build, simulate and sign off spuribias
# =============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS     := build/signoff/spuribias.sim.powerup/spec/powerup
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_LAYOUT ?= $(or $(PYTHON_EXE),python3)

# ---- Python environment -----------------------------------------------------
# The measurements need numpy and scipy, which a system Python may lack and
# refuse to install (PEP 668), so every recipe, signoff's post steps included,
# runs the Python of a virtual environment under build/.
VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DEFAULT_GOAL := all

# A bench run may miss only the rows that stand in signoff/pending: any other
# missed row fails the recipe. A run that crashed leaves no row and no raw
# file, which the step that reads its results then fails on.
define only_pending
for row in $$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' $(1)); do \
    grep -Eq "^(spuribias:spec:)?$$row " signoff/pending \
        || { cat $(1); echo "$(1): $$row missed and not in signoff/pending"; exit 1; }; \
done
endef

.PHONY: all venv test pytest signoff model layout layout-plots headroom budget crossings mismatch-corners trim-leakage \
        trimmed-drift trim-reset-current supply-capacitance output-capacitance laws-corners plots clean \
        temperature-range node-charge pg-hump brownout \
        logic flow

$(VENV)/installed:
	rm -rf $(VENV)
	/usr/bin/env python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir numpy scipy pytest
	touch $@

venv: $(VENV)/installed

# ---- whole circuit at tt ----------------------------------------------------
all: layout model venv
	@echo "signoff sim powerup at tt, 1.8 V, and model at tt, 27 C (logs in build/)"
	@$(SIGNOFF) sim signoff/spuribias.toml powerup --corner tt --at vdd=1.8 \
	    > build/powerup_tt.log 2>&1; $(call only_pending,build/powerup_tt.log)
	@$(SIGNOFF) sim signoff/spuribias.toml model --corner tt --at temp=27 \
	    > build/model_tt.log 2>&1 || { cat build/model_tt.log; exit 1; }
	@tail -n 1 build/powerup_tt.log
	@tail -n 1 build/model_tt.log
	@grep '^row .*missed' build/powerup_tt.log | sed 's/$$/ (in signoff\/pending)/' || true
	@echo
	@$(PYTHON) -m measure.summary $(RUNS)/tt_vdd_1.8 \
	    build/signoff/spuribias.sim.model/spec/model/tt_temp_27.0

# ---- Verilog-A model --------------------------------------------------------
model: build/model/spuribias.osdi

build/model/spuribias.osdi: model/spuribias.va
	mkdir -p build/model
	openvaf $< -o $@

# ---- drawn blocks -----------------------------------------------------------
# Each script draws its block in the current folder and writes CELL.gds there.
layout: $(LAYOUTS)

# The top level reads the leaf GDS files, so a patched leaf rebuilds it too.
build/layout/spuribias.gds: $(filter-out build/layout/spuribias.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no $@ written"; exit 1; }

layout-plots: layout doc/layout_logic.png
	$(PYTHON_LAYOUT) doc/layout_png.py build/layout doc

# ---- trim logic -------------------------------------------------------------
# Both testbenches, and the register packed for d_cosim in the trim bench
IVERILOG := iverilog -g2012 -Wall
LOGIC    := $(addprefix build/logic/,spuribias_trim_tb.vvp spuribias_trim_reset_tb.vvp \
              spuribias_trim_cosim.vvp)

logic: $(LOGIC)

build/logic/%.vvp: logic/%.sv logic/spuribias_trim.sv
	mkdir -p build/logic
	$(IVERILOG) -o $@ $^

# ---- logic flow -------------------------------------------------------------
# The stock flow routes the trim register in build/flow and prints its figures.
FLOW_GDS := build/flow/results/sky130hd/spuribias_trim/base/6_final.gds

flow: venv
	bash logic/flow.sh

$(FLOW_GDS): logic/spuribias_trim.sv logic/spuribias_trim.sdc logic/config.mk \
             logic/post_cts.tcl logic/report.tcl logic/flow.sh | venv
	bash logic/flow.sh

doc/layout_logic.png: $(FLOW_GDS)
	$(PYTHON_LAYOUT) doc/layout_png.py $< $@

# ---- tests and sign-off -----------------------------------------------------
test: layout model logic pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

# ---- records outside CI -----------------------------------------------------
# VDS, VDSsat and margin of each device of the worst stacks, as post.log lists
# them, folded into one row a device; at the reset code and at code 7
headroom: venv
	mkdir -p runs build/headroom
	echo "# make headroom: headroom bench at ss_cold and ff_hot, codes 3 and 7, schematic netlists" > runs/headroom.txt
	@set -e; for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/spuribias.toml headroom --corner $$corner --schematic \
	        --at code=3,7 -j 2 --out build/headroom/$$corner > build/headroom/$$corner.log; \
	    cat build/headroom/$$corner.log >> runs/headroom.txt; \
	    for code in 3 7; do \
	        echo "== $$corner, code $$code" >> runs/headroom.txt; \
	        awk 'BEGIN { printf "%-20s%10s%10s%10s\n", "device", "vds_V", "vdsat_V", "margin_V" } \
	             $$2 != "=" { next } \
	             $$1 ~ /_vdsat$$/ { vdsat = $$3; next } \
	             $$1 ~ /_vds$$/ { vds = $$3; next } \
	             { printf "%-20s%10.4f%10.4f%10.4f\n", $$1, vds, vdsat, $$3 }' \
	            build/headroom/$$corner/spec/headroom/$${corner}_code_$$code.0/post.log >> runs/headroom.txt; \
	    done; \
	done
	cat runs/headroom.txt

# mismatch budget at tt on the schematic, beside 30 Monte Carlo samples of the
# same netlists
budget: venv
	mkdir -p runs build/budget
	$(SIGNOFF) sim signoff/spuribias.toml mismatch --corner tt --samples 30 -j 2 --schematic \
	    --out build/budget/mc_schematic > build/budget/mc_schematic.log
	$(PYTHON) -m measure.budget runs/mismatch_budget.txt \
	    --mc build/budget/mc_schematic/spec/values.csv

# the locked corners crossed with the other end of the temperature range, and
# with the other end of the passive corners
crossings: venv
	mkdir -p runs
	echo "# make crossings: locked corners at the other temperature; each run names its netlists" > runs/crossings.txt
	@set -e; for bench in powerup line step supply_ac; do \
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
# does not start or settle is recorded and fails the target, and so does a
# missed row that is not in signoff/pending
mismatch-corners: venv
	mkdir -p runs build/mismatch
	echo "# make mismatch-corners: powerup, 30 samples a corner; each run names its netlists" > runs/mismatch_corners.txt
	@status=0; for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/spuribias.toml powerup --corner $$corner --samples 30 -j 4 \
	        --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1; \
	    ( $(call only_pending,build/mismatch/$$corner.log) ) || status=1; \
	    grep '^row .*missed' build/mismatch/$$corner.log | tee -a runs/mismatch_corners.txt || true; \
	    tail -n 1 build/mismatch/$$corner.log | tee -a runs/mismatch_corners.txt; \
	    $(PYTHON) -m measure.samples build/mismatch/$$corner/spec/powerup $$corner \
	        | tee -a runs/mismatch_corners.txt || status=1; \
	done; exit $$status

# the law fits at each corner and temperature. The rows bind at tt only, so a
# missed row elsewhere is recorded, while a run without its three figures fails.
laws-corners: venv
	mkdir -p runs build/laws_corners
	echo "# make laws-corners: bench laws at each corner and temperature, whole extracted IP (each run names its netlists)" > runs/laws_corners.txt
	echo "# post.log order: weak_pct, strong_pct of N3 (saturation), strong_pct of N4 (triode)" >> runs/laws_corners.txt
	@set -e; for corner in tt ss_cold ff_hot; do \
	    for temp in 0 27 70; do \
	        out=build/laws_corners/$${corner}_$$temp; \
	        echo "== laws --corner $$corner --at temp=$$temp" | tee -a runs/laws_corners.txt; \
	        $(SIGNOFF) sim signoff/spuribias.toml laws --corner $$corner --at temp=$$temp -j 1 \
	            --out $$out > $$out.log 2>&1 || true; \
	        cat $$out.log $$out/spec/laws/*/post.log | tee -a runs/laws_corners.txt; \
	        test "$$(grep -cE '^(weak|strong)_pct = ' $$out/spec/laws/*/post.log)" = 3; \
	    done; \
	done

# leakage of the off steering switches at codes 0 and 7, ff_hot, read by
# device name on the schematic
trim-leakage: venv
	mkdir -p runs build/trim
	$(SIGNOFF) sim runs/records.toml trim_leakage --corner ff_hot --schematic -j 1 \
	    --out build/trim/leakage > build/trim/leakage.log
	{ echo "# make trim-leakage: bench trim_leakage at ff_hot (1.98 V, 70 C), schematic netlists"; \
	  echo "# budget: the seven off switches under 0.5 % of the output"; \
	  cat build/trim/leakage.log; } > runs/trim_leakage.txt
	cat runs/trim_leakage.txt

# reset-code output against P1's own current, at 0, 27 and 70 C at each
# corner's supply, on the schematic
trim-reset-current: venv
	mkdir -p runs build/trim
	echo "# make trim-reset-current: bench trim_reset_current, tt, ss_cold and ff_hot at 0, 27 and 70 C, schematic netlists" > runs/trim_reset_current.txt
	echo "# change_pct: isnk0 and isrc0 at the reset code against P1's current; budget 3 %" >> runs/trim_reset_current.txt
	@set -e; for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim runs/records.toml trim_reset_current --corner $$corner --at temp=0,27,70 \
	        --schematic -j 3 --out build/trim/reset_$$corner | tee -a runs/trim_reset_current.txt; \
	done

# each capacitance at the outputs, removed or added one at a time, against the
# 1 MHz sensitivity at tt and 1.62 V, beside the supply_ac bench's own figure
supply-capacitance: venv
	mkdir -p runs build/supcap
	$(SIGNOFF) sim signoff/spuribias.toml supply_ac --corner tt --at vdd=1.62 --schematic \
	    --out build/supcap/bench > build/supcap/bench.log
	$(SIGNOFF) sim runs/records.toml supply_capacitance --corner tt --at vdd=1.62 --schematic \
	    --out build/supcap/steps > build/supcap/steps.log
	{ echo "# make supply-capacitance: benches supply_ac and supply_capacitance, tt, 1.62 V, 27 C, schematic netlists"; \
	  echo "# %/V at 1 MHz of isnk0 and isrc0; dC is the change over 2 pi f x 1 fF x 1 V of each output's DC current"; \
	  cat build/supcap/bench.log; \
	  awk '$$2 != "=" { next } { value[$$1] = $$3; order[++count] = $$1 } \
	       END { per_sink = 2 * 3.14159265 * 1e6 * 1e-15 / (value["isnk_dc_na"] * 1e-9) * 100; \
	             per_source = 2 * 3.14159265 * 1e6 * 1e-15 / (value["isrc_dc_na"] * 1e-9) * 100; \
	             printf "isnk0 %.2f nA, isrc0 %.2f nA: %.3f and %.3f %%/V per fF\n", \
	                 value["isnk_dc_na"], value["isrc_dc_na"], per_sink, per_source; \
	             printf "NSC0 capbd %.3f fF, cgdo %.3f fF; PSC0 capbd %.3f fF, cgdo %.3f fF\n", \
	                 value["nsc0_capbd_ff"], value["nsc0_cgdo_ff"], value["psc0_capbd_ff"], value["psc0_cgdo_ff"]; \
	             printf "%-18s%10s%12s%14s%14s\n", "step", "sink_%/V", "source_%/V", "dC_sink_fF", "dC_source_fF"; \
	             for (k = 1; k <= count; k++) { name = order[k]; \
	                 if (name !~ /_sink$$/) continue; step = substr(name, 1, length(name) - 5); \
	                 printf "%-18s%10.2f%12.2f%14.3f%14.3f\n", step, value[name], value[step "_source"], \
	                     (value[name] - value["baseline_sink"]) / per_sink, \
	                     (value[step "_source"] - value["baseline_source"]) / per_source } }' \
	      build/supcap/steps/spec/supply_capacitance/tt_vdd_1.62/run.log; \
	  echo "Steps, each undone before the next (benches/supply_capacitance.sp):"; \
	  grep '^\* [a-z ]*:' benches/supply_capacitance.sp; } > runs/supply_capacitance.txt
	@test "$$(grep -c '^[a-z_]* *[0-9.-]* *[0-9.-]* *[0-9.-]* *[0-9.-]*$$' runs/supply_capacitance.txt)" -eq 11 \
	    || { echo "runs/supply_capacitance.txt: expected 11 steps"; exit 1; }
	cat runs/supply_capacitance.txt

# wiring capacitance of each output net and of po to each rail, from Magic's
# extraction of the whole IP
output-capacitance: venv layout
	mkdir -p runs
	$(SIGNOFF) extract signoff/spuribias_top.toml spuribias > build/extract_top.log
	{ echo "# make output-capacitance: signoff extract signoff/spuribias_top.toml spuribias, build/extracted/spuribias.spice"; \
	  $(PYTHON) -m measure.wiring build/extracted/spuribias.spice \
	      isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 xoutputs_po pg pc nc n3g xcore_ncg xcore_ncu xoutputs_nb xoutputs_pb; } > runs/output_capacitance.txt
	cat runs/output_capacitance.txt

# the outputs from -40 to 125 C at tt on the whole extracted IP, and the
# junction and off-device currents behind the rise, read by name on the schematic
temperature-range: venv
	mkdir -p runs build/temperature
	$(SIGNOFF) sim runs/records.toml temperature_range --corner tt -j 1 \
	    --out build/temperature/range > build/temperature/range.log
	$(SIGNOFF) sim runs/records.toml temperature_leakage --corner tt --schematic -j 1 \
	    --out build/temperature/leakage > build/temperature/leakage.log
	{ echo "# make temperature-range: bench temperature_range at tt, whole extracted IP; bench temperature_leakage at tt, schematic netlists"; \
	  cat build/temperature/range.log; \
	  sed -n '/^Index/,/^$$/p' build/temperature/range/spec/temperature_range/tt/run.log; \
	  cat build/temperature/leakage.log; \
	  sed -n '/^Index/,/^$$/p' build/temperature/leakage/spec/temperature_leakage/tt/run.log; } > runs/temperature_range.txt
	cat runs/temperature_range.txt

# the loop's supply hump at ss_cold and 1.62 V on the whole extracted IP, with
# pg's capacitance to VSS as drawn, halved (41.4 fF extracted: 23.0 fF of
# wiring and 18.4 fF of junctions), and with 30 and 230 fF added
pg-hump: venv layout
	mkdir -p runs build/pg_hump
	$(SIGNOFF) sim runs/records.toml pg_hump --corner ss_cold --at vdd=1.62 \
	    --at cadd=-20.7e-15,0,30e-15,230e-15 -j 4 --out build/pg_hump/runs > build/pg_hump/run.log
	{ echo "# make pg-hump: bench pg_hump at ss_cold, 1.62 V, whole extracted IP; cadd is added from pg to VSS"; \
	  echo "# hump: isnk0 and isrc0 over 1 to 300 kHz; peak: over 100 Hz to 1 MHz; %/V of the DC output"; \
	  cat build/pg_hump/run.log; } > runs/pg_hump.txt
	@test "$$(grep -c 'hump=' runs/pg_hump.txt)" -eq 4 || { echo "runs/pg_hump.txt: expected 4 runs"; exit 1; }
	cat runs/pg_hump.txt

# short outages and dips with a 1 ms and a 10 us ramp back at every corner and
# both supply ends, a finer set of dips, the dips nearest the latch's
# threshold again with the 10 us ramp's step at 0.1 us, and the dip level
# at which the kick stops firing, found to 1 mV for 200 us and 2 ms dips at
# every corner and supply end, on the whole extracted IP. A case over 100 us
# is recorded, and a run without its figures fails the target once all is
# recorded.
BROWNOUT_SETS := matrix:vlow=0,0.3,0.5,0.7,0.9,1.0:toff=20u,200u,2m \
                 fine:vlow=0.8,0.9,0.95,1.0,1.05,1.1:toff=50u,200u,2m

brownout: venv layout
	mkdir -p runs build/brownout
	echo "# make brownout: bench brownout, whole extracted IP; worst settle_us and peak_ratio of the six outputs, 1 ms and 10 us ramp back" > runs/brownout.txt
	@status=0; for set in $(BROWNOUT_SETS); do \
	    name=$${set%%:*}; rest=$${set#*:}; vlow=$${rest%%:*}; toff=$${rest#*:}; \
	    for corner in tt ss_cold ff_hot; do \
	        $(SIGNOFF) sim signoff/spuribias.toml brownout --corner $$corner --at vdd=1.62,1.98 \
	            --at $$vlow --at $$toff -j 8 --out build/brownout/$${name}_$$corner \
	            > build/brownout/$${name}_$$corner.log 2>&1; \
	    done; \
	done; \
	for corner in ss_cold tt; do \
	    $(SIGNOFF) sim signoff/spuribias.toml brownout --corner $$corner --at vdd=1.62 \
	        --at vlow=0.95,1.0,1.05 --at toff=2m --at tfast=0.5u,0.1u -j 6 \
	        --out build/brownout/step_$$corner > build/brownout/step_$$corner.log 2>&1; \
	done; \
	printf "%-44s%10s%10s%10s\n" "run" "slow_us" "fast_us" "peak" >> runs/brownout.txt; \
	for run in build/brownout/*/spec/brownout/*; do \
	    label="$$(basename $$(dirname $$(dirname $$(dirname $$run))))/$$(basename $$run)"; \
	    test -s $$run/post.log || { printf "%-44s  no figures\n" "$$label" >> runs/brownout.txt; status=1; continue; }; \
	    awk -v run="$$label" \
	        '$$1 == "settle_us" { n++; if (n <= 6) { if ($$3 > slow) slow = $$3 } else if ($$3 > fast) fast = $$3 } \
	         $$1 == "peak_ratio" && $$3 > peak { peak = $$3 } \
	         END { if (n != 12) { printf "%-44s  no figures\n", run; exit 1 } \
	               printf "%-44s%10.1f%10.1f%10.2f%s\n", run, slow, fast, peak, \
	                   (slow > 100 || fast > 100) ? "  over 100 us" : "" }' \
	        $$run/post.log >> runs/brownout.txt || status=1; \
	done; \
	rm -rf build/brownout/edge; \
	{ echo "# dip level at which the kick stops firing, by python3 -m measure.edge: edge_v is the highest"; \
	  echo "# level that fires it on the 10 us ramp back, fires_us and above_us the worst settling there and"; \
	  echo "# 1 mV above, worst_us the slowest of the levels tried, slow_us the 1 ms ramp 1 mV above"; } >> runs/brownout.txt; \
	SIGNOFF="$(SIGNOFF)" $(PYTHON) -m measure.edge build/brownout/edge -j 8 >> runs/brownout.txt || status=1; \
	cat runs/brownout.txt; exit $$status

# capacitance, level and charge time of each bias node at ss_cold and tt, on
# the schematic, whose nodes the ac probes reach by name
node-charge: venv
	mkdir -p runs build/node_charge
	echo "# make node-charge: bench node_charge at ss_cold and tt, schematic netlists; charge times from the start of the 10 us ramp" > runs/node_charge.txt
	@set -e; for corner in ss_cold tt; do \
	    $(SIGNOFF) sim runs/records.toml node_charge --corner $$corner --schematic -j 1 \
	        --out build/node_charge/$$corner > build/node_charge/$$corner.log; \
	    echo "== $$corner" >> runs/node_charge.txt; \
	    sed -n 's/^\(supply\|final_[a-z]*\|charge_[a-z]*_us\|level_[a-z]*\|cap_[a-z]*_pf\|junction_[a-z0-9]*_ff\|matched\) *= *\([-0-9.e+]*\).*/\1 = \2/p' \
	        build/node_charge/$$corner/spec/node_charge/$$corner/run.log >> runs/node_charge.txt; \
	    test "$$(grep -c '^cap_' runs/node_charge.txt)" -ge 7; \
	done
	cat runs/node_charge.txt

# 30 samples of each corner at 0, 27 and 70 C. Each sample keeps the code that
# it takes at 27 C, and ff_hot at 0 C and ss_cold at 70 C also take the code
# nearest 100 nA at their own temperature. Samples outside 4.5 % are recorded,
# and a run without figures fails the target once all is recorded.
trimmed-drift: venv
	mkdir -p runs build/trimmed_drift
	echo "# make trimmed-drift: bench trimmed, 30 samples a corner at 0, 27 and 70 C; each run names its netlists" > runs/trimmed_drift.txt
	@status=0; for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/spuribias.toml trimmed --corner $$corner --samples 30 \
	        --at temp=0,27,70 -j 4 --out build/trimmed_drift/$$corner > build/trimmed_drift/$$corner.log 2>&1; \
	    grep "^Not a sign-off" build/trimmed_drift/$$corner.log >> runs/trimmed_drift.txt || status=1; \
	    $(PYTHON) -m measure.trimmed drift build/trimmed_drift/$$corner/spec/trimmed $$corner \
	        >> runs/trimmed_drift.txt 2>&1 || status=1; \
	done; \
	for cross in "ff_hot 0" "ss_cold 70"; do \
	    set -- $$cross; \
	    $(PYTHON) -m measure.trimmed search build/trimmed_drift/$$1/spec/trimmed $$1 $$2 \
	        >> runs/trimmed_drift.txt 2>&1 || status=1; \
	done; \
	cat runs/trimmed_drift.txt; exit $$status

# ---- datasheet plots --------------------------------------------------------
# tt runs at 1.8 V, the drift at each supply and the laws at each temperature
plots: venv
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir matplotlib
	mkdir -p build/plots
	$(SIGNOFF) sim signoff/spuribias.toml powerup --corner tt --at vdd=1.8 -j 1 \
	    --out build/plots/powerup > build/plots/powerup.log 2>&1; $(call only_pending,build/plots/powerup.log)
	$(SIGNOFF) sim signoff/spuribias.toml drift --corner tt -j 1 \
	    --out build/plots/drift > build/plots/drift.log 2>&1; $(call only_pending,build/plots/drift.log)
	$(SIGNOFF) sim signoff/spuribias.toml supply_ac --corner tt,ss_cold,ff_hot --at vdd=1.62 -j 3 \
	    --out build/plots/supply_ac > build/plots/supply_ac.log 2>&1; $(call only_pending,build/plots/supply_ac.log)
	$(SIGNOFF) sim signoff/spuribias.toml laws --corner tt --at temp=0,27,70 -j 1 \
	    --out build/plots/laws > build/plots/laws.log 2>&1; $(call only_pending,build/plots/laws.log)
	$(PYTHON) doc/plots.py build/plots doc

clean:
	rm -rf build
