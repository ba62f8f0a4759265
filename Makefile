PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python3

LEAVES := tune_unit tune_short tune_pd tune_lpf tune_vi tune_det tune_qamp tune_clamp tune_comp tune_clkbuf tune_bias
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several run at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

# lock detector, icarus image for d_cosim (ivlng loads its vpi module from the ngspice library folder)
IVERILOG ?= iverilog

.PHONY: cosim lock-cosim
all: cosim

cosim: build/lock_detect.vvp

build/lock_detect.vvp: rtl/lock_detect.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

lock-cosim: build/lock_detect.vvp $(NETLISTS)
	$(call block_bench,lock_cosim,lock_rise_us lock_fall_us fall_after_stop_us,1)

# set-up, tests and the tuner at tt
.PHONY: setup test pytest signoff tuner-tt
setup:
	bash scripts/setup.sh

$(PYTHON):
	bash scripts/setup.sh

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, the drawn unit first; a failed one does not stop the next
SIGNOFF_CONFIGS := signoff/tune_unit.toml signoff/brotune.toml

signoff: all layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: setup all pytest layout-repeat signoff

tuner-tt: setup all layout
	signoff sim signoff/brotune.toml tuner --corner tt --at fref=5e6
	$(PYTHON) scripts/plot_tuner.py build/signoff/brotune.sim.tuner/spec/tuner/tt*/tuner.dat --fref 5e6 --out doc/tuner_tt.png

# block benches under signoff, schematic cells, one run folder per target under build/blocks,
# e.g. make pd-harmonics CORNERS="tt ss_cold"; the crossings of the blocks configuration run
# only when named
BLOCKS := benches/blocks/blocks.toml
CORNERS ?= tt
BLOCK_CORNERS = $(shell echo $(CORNERS) | tr ' ' ,)

# $(1) is the bench, $(2) the figures that every run must print, $(3) the cores for signoff.
# Figures are printed from each run's log, a mismatch sample on one line; with $(4) set, the
# corners are printed side by side instead
define block_bench
@rm -rf build/blocks/$(1)
@status=0; runs=build/blocks/$(1)/spec/$(1); folders=; \
PDK_ROOT=$(PDK_ROOT) signoff sim $(BLOCKS) $(1) --corner $(BLOCK_CORNERS) --out build/blocks/$(1) -j $(3) || status=1; \
for corner in $(CORNERS); do \
  found=$$(ls -d $$runs/$$corner $$runs/$${corner}_sample_* 2>/dev/null | sort -V); \
  test -n "$$found" || { echo "$$corner: no run"; status=1; }; \
  folders="$$folders $$found"; \
done; \
for folder in $$folders; do \
  log=$$folder/run.log; test -f $$log || log=$$folder/command.log; \
  case $(if $(4),table,$$folder) in \
    table) grep -h '^loop_budget: ' $$log | sed "s|^|$${folder##*/}: |" ;; \
    *_sample_*) awk -v run=$${folder##*/} '/^[a-z0-9_]+ = / { line = line sprintf(" %s = %.4g", $$1, $$3) } \
      END { print run ":" line }' $$log ;; \
    *) echo $${folder##*/}; grep -hE '^[a-z0-9_]+ = ' $$log | sed 's/^/  /' ;; \
  esac; \
  for figure in $(2); do \
    grep -qE "^$$figure = " $$log 2>/dev/null || { echo "$${folder##*/}: no $$figure, see $$log"; status=1; }; \
  done; \
done; \
test ! -f build/blocks/$(1)/spec/values.csv || awk -F'"' 'NF == 3 && $$2 ~ / of [0-9]+ samples$$/ { \
  split($$3, rest, ","); printf "%s = %.4g (%s)\n", substr($$1, 1, length($$1) - 1), rest[2], $$2 }' \
  build/blocks/$(1)/spec/values.csv; \
$(if $(4),test -z "$$folders" || $(PYTHON) scripts/loop_budget.py --table $$folders || status=1;) \
exit $$status
endef

.PHONY: pd-harmonics comp-delay det-cm clamp-preset
pd-harmonics: $(NETLISTS)
	$(call block_bench,pd_harmonics,conv_1x_ua,2)

comp-delay: $(NETLISTS)
	$(call block_bench,comp_delay,hyst_mv,2)

det-cm clamp-preset: CORNERS = tt ss_cold ss_hot ss_hot_hi ff_cold
det-cm: $(NETLISTS)
	$(call block_bench,det_cm,signal_ua,2)

clamp-preset: $(NETLISTS)
	$(call block_bench,clamp_preset,vc_preset_err_mv,2)

# mismatch, 20 fixed seeds at tt unless CORNERS names another, e.g. make pd-offset-mc CORNERS=ss_hot.
# mismatch_pct of det-mismatch is the difference of the two mean currents with signal over the
# signal term, so it holds the quiescent offset as well as the gain mismatch; the locked
# amplitude moves by half of it. The next unit's gm moves by about 0.37 % for each mV of the
# unit's output common mode
.PHONY: pd-offset-mc det-mismatch unit-cm-mc
pd-offset-mc: $(NETLISTS)
	$(call block_bench,pd_offset,offset_wide_ua offset_narrow_ua,2)

det-mismatch: $(NETLISTS)
	$(call block_bench,det_mismatch,mismatch_pct,2)

unit-cm-mc: $(NETLISTS)
	$(call block_bench,unit_cm,cm_offset_mv,2)

# integrator unit layout from the kit's generators in Magic, its extraction with the fingers
# of each device folded into one for the transients, and its picture;
# paths stay relative so that a planted copy of the project builds into its own tree
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_DIR ?= build/layout
LAYOUT_UP := $(shell echo $(LAYOUT_DIR) | sed 's|[^/]*|..|g')

.PHONY: layout layout-png layout-repeat
layout: $(PYTHON)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/tune_unit.gds
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_UP)/layout/tune_unit.tcl < /dev/null > tune_unit.log 2>&1
	@grep '^tune_unit: ' $(LAYOUT_DIR)/tune_unit.log && test -s $(LAYOUT_DIR)/tune_unit.gds
	rm -f $(LAYOUT_DIR)/tune_unit_fingers.spice $(LAYOUT_DIR)/tune_unit_extracted.spice
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_UP)/layout/extract.tcl < /dev/null > extract.log 2>&1
	@grep -q 'exttospice finished' $(LAYOUT_DIR)/extract.log && test -s $(LAYOUT_DIR)/tune_unit_fingers.spice
	$(PYTHON) scripts/merge_fingers.py $(LAYOUT_DIR)/tune_unit_fingers.spice --out $(LAYOUT_DIR)/tune_unit_extracted.spice

# two builds of the layout must give the same extracted netlist, byte for byte
layout-repeat: layout
	$(MAKE) --no-print-directory layout LAYOUT_DIR=build/layout_again
	cmp build/layout/tune_unit_extracted.spice build/layout_again/tune_unit_extracted.spice
	@echo "layout-repeat: the two extracted netlists are identical"

layout-png: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/tune_unit.gds --out doc/tune_unit_layout.png

# tuning range and loop budgets at the five corners unless CORNERS names others, crossings
# included; each corner's script runs two ngspice processes at a time, so signoff runs one
.PHONY: tuning-range loop-budget
tuning-range loop-budget: CORNERS = tt ss_cold ss_hot ss_hot_hi ff_cold
tuning-range: $(NETLISTS)
	$(call block_bench,tuning_range,fu_vc_min_mhz fu_lock_mhz,1,table)

loop-budget: $(NETLISTS)
	$(call block_bench,loop_budget,pll_wide_pm_deg pll_narrow_pm_deg amp_pm_deg,1,table)

# a reset held for 100 us, timed from its release: the master must not grow from the Q
# preset while the outputs are shorted, and must lock as after a short reset
.PHONY: long-reset
long-reset: setup all layout
	signoff sim signoff/brotune.toml tuner --corner tt --at fref=5e6 --at trst=100e-6 --out build/signoff/long_reset

# acquisitions from reset with mismatch, three fixed seeds (and the nominal run) at each end
# of the range: the slowest corner at the highest reference, the fastest at the lowest. A
# sample that does not lock prints no settle_us; its row reads missed, and the run goes on
.PHONY: mismatch-acquisition
mismatch-acquisition: setup all layout
	@status=0; \
	signoff sim signoff/brotune.toml tuner --corner ss_hot --at fref=5.5e6 --samples 3 \
		--out build/signoff/acquisition_ss_hot || status=1; \
	signoff sim signoff/brotune.toml tuner --corner ff_cold --at fref=4.5e6 --samples 3 \
		--out build/signoff/acquisition_ff_cold || status=1; \
	exit $$status

# the datasheet's curves: the lock transient at the five corners and 5 MHz and the slave's
# response from the last signoff run, the tuning range and loop gain from the last loop-budget
TUNER_RUNS := build/signoff/brotune/spec/tuner
SLAVE_RUNS := build/signoff/brotune/spec/slave
BUDGET_RUNS := build/blocks/loop_budget/spec/loop_budget
LOCK_CORNERS := tt ss_cold ss_hot ss_hot_hi ff_cold
.PHONY: tuner-corners-png slave-png budget-png
tuner-corners-png:
	$(PYTHON) scripts/plot_tuner.py $(foreach c,$(LOCK_CORNERS),--label $(c)) $(foreach c,$(LOCK_CORNERS),$(TUNER_RUNS)/$(c)_fref_5000000.0/tuner.dat) \
		--fref 5e6 --out doc/tuner_corners.png

slave-png:
	$(PYTHON) scripts/plot_slave.py $(foreach c,$(LOCK_CORNERS),--label $(c)) $(foreach c,$(LOCK_CORNERS),$(SLAVE_RUNS)/$(c)/slave_ac.dat) \
		--out doc/slave_response.png

budget-png:
	$(PYTHON) scripts/plot_budget.py $(foreach c,$(LOCK_CORNERS),$(BUDGET_RUNS)/$(c)) \
		--range-out doc/tuning_range.png --loop-out doc/loop_gain.png

# real-number model of both loops, one Verilator build for every corner; the long records
# take their parameters from a model bench run at their corner, e.g. make model-pullin
VERILATOR ?= verilator
MODEL_SOURCES := model/model_params.sv rtl/lock_detect.sv model/tune_unit.sv model/tune_pd.sv \
	model/tune_lpf.sv model/tune_vi.sv model/tune_det.sv model/tune_qamp.sv model/tune_clamp.sv \
	model/tune_comp.sv model/tune_slave.sv model/brotune_model.sv model/model_run.sv
MODEL_RUNS := build/model_runs

.PHONY: model model-spectrum model-sideband model-pullin
all: model

model: build/model/model_run

build/model/model_run: $(MODEL_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing --no-sched-zero-delay -j 2 -Wno-fatal -Wno-lint -Wno-style \
		--top-module model_run -Mdir build/model/obj -o ../model_run $(MODEL_SOURCES) > build/model/build.log 2>&1 \
		|| { tail -20 build/model/build.log; exit 1; }
	@test -x $@

# $(1) is the record, $(2) the corner, $(3) the record script's options
define model_record
signoff sim signoff/brotune.toml model --corner $(2) --out $(MODEL_RUNS)/$(1)_$(2)
$(PYTHON) scripts/model_bench.py $(1) --run $(MODEL_RUNS)/$(1)_$(2) --out $(MODEL_RUNS)/$(1)_$(2)/record $(3)
endef

model-spectrum: model $(PYTHON)
	$(call model_record,spectrum,tt,--stop 1e-3)

model-sideband: model $(PYTHON)
	$(call model_record,sideband,ff_cold,--stop 400e-6 --tone 4.1e6 --tone-vpp 0.1)

model-pullin: model $(PYTHON)
	$(call model_record,pullin,ss_hot_hi,--fref 5.5e6 --stop 300e-6)

# lock detector: testbench and reset test, and the stock OpenROAD flow with its slacks and power;
# each fails on a failed check as well as on a run that breaks
.PHONY: logic flow
logic: $(PYTHON)
	@mkdir -p build/tb
	$(PYTHON) scripts/logic_bench.py --out build/tb > build/tb/figures.txt
	@cat build/tb/figures.txt
	@grep -qx 'failures = 0' build/tb/figures.txt && grep -qx 'unknown_outputs = 0' build/tb/figures.txt

flow: $(PYTHON)
	@mkdir -p build/flow
	PYTHON=$(PYTHON) bash flow/run.sh > build/flow/figures.txt
	@cat build/flow/figures.txt
	@awk '/^route_violations = / { n++; bad += $$3 != 0 } /^(setup|hold)_slack_ns = / { n++; bad += $$3 < 0 } \
		END { exit !(n == 3 && bad == 0) }' build/flow/figures.txt
