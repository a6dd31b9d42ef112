# Sapflat

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := benches/blocks/blocks.toml
BLOCK_RUNS := build/signoff/blocks.sim
JOBS ?= 8

.PHONY: all sim model spread test pytest signoff logic flow blocks crossings wires netlists sizing plots datasheet layout clean

all: test

# whole circuit at tt: Vref and supply current, then the trim search's TC
sim: layout logic
	$(SIGNOFF) sim signoff/sapflat.toml run --corner tt
	$(SIGNOFF) sim signoff/sapflat.toml trim --corner tt --samples 0

# model fit and agreement at tt, then the fitted model over all 4096 codes
model: layout logic
	$(SIGNOFF) sim signoff/sapflat.toml model --corner tt
	$(PYTHON) -m sapflat.model codes build/signoff/sapflat.sim.model/spec/model/tt

# breakpoints over 100 mismatch samples at tt, then their mean and sigma
# A sample that failed has no figures, so the summary fails on it.
spread: layout
	$(SIGNOFF) sim signoff/sapflat.toml breakpoints --corner tt --samples 100 --out build/spread -j $(JOBS)
	$(PYTHON) -m sapflat.spread build/spread --samples 100

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout logic
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# trim register for d_cosim, from its RTL
logic: build/logic/sapflat_trim

build/logic/sapflat_trim: rtl/sapflat_trim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# trim register from RTL to routed layout on sky130hd, then timing at the slow and fast corners
flow:
	$(PYTHON) -m sapflat.flow

# block benches at the corners where each block is weakest
# Each run empties its bench's folder, so the logs are checked after every run: a FAIL or no pass line fails.
check_runs = for log in $(BLOCK_RUNS).$(1)/spec/*/*/run.log; do \
	  grep -qiw pass $$log || { echo "$$log: no pass line"; exit 1; }; \
	  ! grep -Hw FAIL $$log || exit 1; \
	done

blocks:
	$(SIGNOFF) sim $(BLOCKS) ctat_gen_dc --corner slow_cold
	@$(call check_runs,ctat_gen_dc)
	$(SIGNOFF) sim $(BLOCKS) ctat_gen_loop --corner tt
	@$(call check_runs,ctat_gen_loop)
	$(SIGNOFF) sim $(BLOCKS) pwl_segment_dc --corner tt
	@$(call check_runs,pwl_segment_dc)
	$(SIGNOFF) sim $(BLOCKS) pwl_segment_core --corner tt --at temp=-40,27,105 --schematic
	@$(call check_runs,pwl_segment_core)
	$(SIGNOFF) sim $(BLOCKS) slope_trim_dc --corner tt
	@$(call check_runs,slope_trim_dc)
	$(SIGNOFF) sim $(BLOCKS) slope_tilt --corner tt
	@$(call check_runs,slope_tilt)
	$(SIGNOFF) sim $(BLOCKS) level_shift_dc --corner tt
	@$(call check_runs,level_shift_dc)
	$(SIGNOFF) sim $(BLOCKS) startup_slow --corner slow_cold --schematic
	$(SIGNOFF) sim $(BLOCKS) op_check --corner slow_cold --schematic
	@$(call check_runs,op_check)
	$(SIGNOFF) sim $(BLOCKS) op_check --corner fast_hot --at vdd=3.0 --at temp=-5 --schematic
	@$(call check_runs,op_check)
	$(SIGNOFF) sim $(BLOCKS) op_check --corner fast_hot --schematic
	@$(call check_runs,op_check)
	$(SIGNOFF) sim $(BLOCKS) supply_detect --at temp=-40,105 --schematic
	$(SIGNOFF) sim $(BLOCKS) ramp_slow --corner slow_cold --at ramp=1m --schematic
	$(SIGNOFF) sim $(BLOCKS) ramp_slow --corner fast_hot --schematic

# each block's shortest bench at the crossings of the ranges, outside sign-off
# Every run is kept in build/crossings.txt with its figures and any missed row or FAIL line.
CROSSING_BENCHES := ctat_gen_dc pwl_segment_dc slope_trim_dc level_shift_dc dvbe ratio run startup supply_order brownout
CROSSINGS := slow_cold fast_hot:vdd=3.0 slow_cold_passives_low fast_hot_passives_high

crossings:
	@mkdir -p build; : > build/crossings.txt
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#$$corner}; \
	  echo "crossings: $$bench at $$crossing"; \
	  $(SIGNOFF) sim $(BLOCKS) $$bench --corner $$corner $${at:+--at $${at#:}} > build/crossing.log 2>&1; \
	  status=$$?; \
	  { echo "== $$bench at $$crossing (exit $$status)"; head -1 build/crossing.log; grep -h "missed\|not measured" build/crossing.log; \
	    grep -hw FAIL $(BLOCK_RUNS).$$bench/spec/*/*/run.log 2>/dev/null; } >> build/crossings.txt; \
	done; done
	@echo "crossings: results in build/crossings.txt"; grep -c "^==" build/crossings.txt

# whole circuit with the drawn leaves extracted with wire resistance, outside sign-off
# The slope steps run at every corner and Vref at tt; the run bench takes about 4 minutes this way.
wires: layout logic
	$(SIGNOFF) sim benches/wires.toml slope_steps
	$(SIGNOFF) sim benches/wires.toml run --corner tt

# datasheet curves and tables, from the whole-circuit run that `make signoff` leaves in
# build/signoff/sapflat, and the layout pictures; RUN_NAME names that run in each of them
RUN_NAME ?= signoff run signoff/sapflat.toml
plots: layout
	klayout -zz -r doc/plot_layout.py
	$(PYTHON) doc/plot_datasheet.py --name "$(RUN_NAME)"

datasheet: plots
	$(PYTHON) doc/datasheet_table.py --name "$(RUN_NAME)"
	$(PYTHON) doc/error_budget.py --name "$(RUN_NAME)"

# generated netlists, from their scripts
netlists:
	$(PYTHON) -m sapflat.register_stimulus
	$(PYTHON) analog/pwl_segment.py
	$(PYTHON) analog/r_ratio.py
	$(PYTHON) analog/ctat_gen.py

# drawn cells, from the kit's own device layouts
layout:
	$(PYTHON) layout/build.py

# gm/ID tables and the pnp fit, from the kit
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/pnp_fit.py

clean:
	rm -rf build
