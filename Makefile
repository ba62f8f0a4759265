PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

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
NGSPICE ?= ngspice

.PHONY: cosim lock-cosim
all: cosim

cosim: build/lock_detect.vvp

build/lock_detect.vvp: rtl/lock_detect.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# runnable copies with $ROOT replaced; the deck's includes from spice/ point at the copies
build/cosim/lock_detect.spice: spice/lock_detect.spice
	@mkdir -p build/cosim
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@

build/cosim/lock_detect_cosim.sp: benches/blocks/lock_detect_cosim.sp
	@mkdir -p build/cosim
	sed -e 's|\$$ROOT/spice/|$(CURDIR)/build/cosim/|g' -e 's|\$$ROOT|$(CURDIR)|g' $< > $@

lock-cosim: build/lock_detect.vvp build/cosim/lock_detect.spice build/cosim/lock_detect_cosim.sp
	cd build/cosim && $(NGSPICE) -b lock_detect_cosim.sp > lock_detect_cosim.log 2>&1
	@grep -E '^(lock_rise_us|lock_fall_us|fall_after_stop_us) = ' build/cosim/lock_detect_cosim.log
	@test $$(grep -cE '^(lock_rise_us|lock_fall_us|fall_after_stop_us) = ' build/cosim/lock_detect_cosim.log) -eq 3

# set-up, tests and the tuner at tt
.PHONY: setup test pytest signoff tuner-tt
setup:
	bash scripts/setup.sh

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, the drawn unit first; a failed one does not stop the next
SIGNOFF_CONFIGS := signoff/tune_unit.toml signoff/brotune.toml

signoff: all layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: setup all pytest signoff

tuner-tt: setup all layout
	signoff sim signoff/brotune.toml tuner --corner tt --at fref=5e6
	$(PYTHON) scripts/plot_tuner.py build/signoff/brotune.sim.tuner/spec/tuner/tt*/tuner.dat --fref 5e6 --out doc/tuner_tt.png

# block benches, one run per corner, e.g. make pd-harmonics CORNERS="tt ss_cold"
CORNERS ?= tt
CORNER_TABLE := tt:tt:27:1.8 ss_cold:ss:-20:1.6 ss_hot:ss:100:1.6 ff_cold:ff:-20:1.98

# $(1) is the deck under benches/blocks, $(2) a figure that every run must print
define block_bench
@mkdir -p build/blocks
@for entry in $(CORNER_TABLE); do \
  set -- $$(echo $$entry | tr ':' ' '); \
  case " $(CORNERS) " in *" $$1 "*) ;; *) continue ;; esac; \
  sed -e "s|sky130.lib.spice tt|sky130.lib.spice $$2|" -e "s|^\.temp .*|.temp $$3|" \
      -e "s|^\.param vdd=.*|.param vdd=$$4|" -e "s|\.\./\.\./build/|$(CURDIR)/build/|" \
      benches/blocks/$(1).sp > build/blocks/$(1)_$$1.sp; \
  (cd build/blocks && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b $(1)_$$1.sp > $(1)_$$1.log 2>&1); \
  echo $$1; grep -E '^[a-z0-9_]+ = ' build/blocks/$(1)_$$1.log | sed 's/^/  /'; \
  grep -qE '^$(2) = ' build/blocks/$(1)_$$1.log || exit 1; \
  ! grep -E 'failed|^Error' build/blocks/$(1)_$$1.log || exit 1; \
done
endef

.PHONY: pd-harmonics comp-delay det-cm clamp-preset
pd-harmonics: build/tune_pd.spice build/tune_clkbuf.spice
	$(call block_bench,pd_harmonics,conv_1x_ua)

comp-delay: build/tune_comp.spice
	$(call block_bench,comp_delay,hyst_mv)

det-cm clamp-preset: CORNERS = tt ss_cold ss_hot ff_cold
det-cm: build/tune_det.spice
	$(call block_bench,det_cm,signal_ua)

clamp-preset: build/tune_clamp.spice
	$(call block_bench,clamp_preset,vc_preset_err_mv)

# tune_pd offset with mismatch, 20 fixed seeds, at tt unless named:
# make pd-offset-mc PD_MC_LIB=ss PD_MC_TEMP=100 PD_MC_VDD=1.6 for the slowest corner
PD_SEEDS := $(shell seq 1 20)
PD_MC_LIB ?= tt
PD_MC_TEMP ?= 27
PD_MC_VDD ?= 1.8

.PHONY: pd-offset-mc
pd-offset-mc: build/tune_pd.spice
	@mkdir -p build/blocks/mc
	for seed in $(PD_SEEDS); do sed -e "s|sky130.lib.spice tt|sky130.lib.spice $(PD_MC_LIB)_mm|" \
		-e "s|^\.temp .*|.temp $(PD_MC_TEMP)\n.options seed=$$seed|" -e "s|^\.param vdd=.*|.param vdd=$(PD_MC_VDD)|" \
		-e "s|\.\./\.\./build/|$(CURDIR)/build/|" benches/blocks/pd_offset.sp > build/blocks/mc/pd_offset_$$seed.sp; done
	cd build/blocks/mc && echo $(PD_SEEDS) | xargs -n 1 -P 2 sh -c 'PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b pd_offset_$$0.sp > pd_offset_$$0.log 2>&1'
	@cat build/blocks/mc/pd_offset_*.log | awk '/^offset_(wide|narrow)_ua = / { n[$$1]++; s[$$1] += $$3; q[$$1] += $$3*$$3 } \
		END { for (k in n) printf "%s_mean = %.4f\n%s_sigma = %.4f\nsamples_%s = %d\n", k, s[k]/n[k], k, sqrt(q[k]/n[k] - (s[k]/n[k])^2), k, n[k] }'

# tune_det pair on tune_qamp with mismatch, 20 fixed seeds at tt. mismatch_pct is the
# difference of the two mean currents with signal over the signal term, so it holds the
# quiescent offset as well as the gain mismatch; the locked amplitude moves by half of it
DET_SEEDS := $(shell seq 1 20)

.PHONY: det-mismatch
det-mismatch: build/tune_det.spice build/tune_qamp.spice build/tune_bias.spice build/tune_vi.spice
	@mkdir -p build/blocks/det_mc
	@rm -f build/blocks/det_mc/det_mismatch_*
	for seed in $(DET_SEEDS); do sed -e "s|sky130.lib.spice tt|sky130.lib.spice tt_mm|" -e "s|^\.temp .*|&\n.options seed=$$seed|" \
		-e "s|\.\./\.\./build/|$(CURDIR)/build/|" benches/blocks/det_mismatch.sp > build/blocks/det_mc/det_mismatch_$$seed.sp; done
	cd build/blocks/det_mc && echo $(DET_SEEDS) | xargs -n 1 -P 2 sh -c \
		'PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b det_mismatch_$$0.sp > det_mismatch_$$0.log 2>&1; echo $$? > det_mismatch_$$0.rc'

# a seed counts only with a clean exit and its figure; any other seed fails the target
	@cd build/blocks/det_mc && for seed in $(DET_SEEDS); do \
	  log=det_mismatch_$$seed.log; \
	  if [ "$$(cat det_mismatch_$$seed.rc 2>/dev/null)" = 0 ] && grep -qE '^mismatch_pct = ' $$log && ! grep -qE 'failed|^Error' $$log; then \
	    awk -v seed=$$seed '/^(offset_pct|gain_mismatch_pct|mismatch_pct) = / { v[$$1] = $$3 } \
	      END { printf "seed %d: offset_pct = %.3f gain_mismatch_pct = %.3f mismatch_pct = %.3f\n", seed, v["offset_pct"], v["gain_mismatch_pct"], v["mismatch_pct"] }' $$log; \
	  else echo "seed $$seed: failed, see build/blocks/det_mc/$$log"; fi; \
	done > samples.txt; \
	cat samples.txt; \
	failed=$$(grep -c ': failed' samples.txt); \
	awk -v failed=$$failed '/: offset_pct = / { for (i = 3; i < NF; i += 3) { n[$$i]++; s[$$i] += $$(i+2); q[$$i] += $$(i+2)^2 } } \
	  END { count = split("offset_pct gain_mismatch_pct mismatch_pct", keys, " "); \
	    for (j = 1; j <= count; j++) { k = keys[j]; if (n[k]) { mean[k] = s[k]/n[k]; spread = q[k]/n[k] - mean[k]^2; sigma[k] = spread > 0 ? sqrt(spread) : 0; \
	      printf "%s_mean = %.4f\n%s_sigma = %.4f\n", k, mean[k], k, sigma[k] } } \
	    printf "samples = %d\nfailed = %d\n", n["mismatch_pct"], failed; \
	    if (n["mismatch_pct"]) printf "amplitude_sigma_pct = %.4f\n", sigma["mismatch_pct"]/2 }' samples.txt; \
	test $$failed -eq 0

# output common mode of one tune_unit against vcm, 20 fixed seeds at tt, with the settings that
# signoff gives ngspice. The next unit's gm moves by about 0.37 % for each mV of it
UNIT_CM_SEEDS := $(shell seq 1 20)

.PHONY: unit-cm-mc
unit-cm-mc: build/tune_unit.spice build/tune_bias.spice
	@mkdir -p build/blocks/unit_cm
	@rm -f build/blocks/unit_cm/unit_cm_*
	printf 'set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset num_threads=1\n' > build/blocks/unit_cm/.spiceinit
	for seed in $(UNIT_CM_SEEDS); do sed -e "s|sky130.lib.spice tt|sky130.lib.spice tt_mm|" -e "s|^\.temp .*|&\n.options seed=$$seed|" \
		-e "s|\.\./\.\./build/|$(CURDIR)/build/|" benches/blocks/unit_cm.sp > build/blocks/unit_cm/unit_cm_$$seed.sp; done
	cd build/blocks/unit_cm && for seed in $(UNIT_CM_SEEDS); do \
	  PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b unit_cm_$$seed.sp > unit_cm_$$seed.log 2>&1; echo $$? > unit_cm_$$seed.rc; done
	@cd build/blocks/unit_cm && for seed in $(UNIT_CM_SEEDS); do \
	  log=unit_cm_$$seed.log; \
	  if [ "$$(cat unit_cm_$$seed.rc)" = 0 ] && grep -qE '^cm_offset_mv = ' $$log && ! grep -qE 'failed|^Error' $$log; then \
	    awk -v seed=$$seed '/^cm_offset_mv = / { printf "seed %d: cm_offset_mv = %.3f\n", seed, $$3 }' $$log; \
	  else echo "seed $$seed: failed, see build/blocks/unit_cm/$$log"; fi; \
	done > samples.txt; \
	cat samples.txt; \
	failed=$$(grep -c ': failed' samples.txt); \
	awk -v failed=$$failed '/: cm_offset_mv = / { n++; s += $$5; q += $$5^2 } \
	  END { if (n > 1) printf "cm_offset_mean = %.3f\ncm_offset_sigma = %.3f\n", s/n, sqrt((q - s*s/n)/(n - 1)); \
	    printf "samples = %d\nfailed = %d\n", n, failed }' samples.txt; \
	test $$failed -eq 0

# integrator unit layout from the kit's generators in Magic, its extraction with the fingers
# of each device folded into one for the transients, and its picture;
# paths stay relative so that a planted copy of the project builds into its own tree
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-png
layout:
	@mkdir -p build/layout
	rm -f build/layout/tune_unit.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tune_unit.tcl < /dev/null > tune_unit.log 2>&1
	@grep '^tune_unit: ' build/layout/tune_unit.log && test -s build/layout/tune_unit.gds
	rm -f build/layout/tune_unit_fingers.spice build/layout/tune_unit_extracted.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1
	@grep -q 'exttospice finished' build/layout/extract.log && test -s build/layout/tune_unit_fingers.spice
	$(PYTHON) scripts/merge_fingers.py build/layout/tune_unit_fingers.spice --out build/layout/tune_unit_extracted.spice

layout-png: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/tune_unit.gds --out doc/tune_unit_layout.png

# tuning range and loop budgets from block benches, one folder per corner, e.g.
# make loop-budget CORNERS="tt ff_hot_lv"; the header is written as signoff writes it
# for a command bench, and the crossings outside CI run only when named. The netlists
# are copied once, so that every corner of a run sees the same cells. ngspice gets the
# settings that signoff gives it, because its hsa mode moves f_u by about 1.5 % against
# a plain run
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
BUDGET_TABLE := tt:tt:27:1.8:typical ss_cold:ss:-20:1.6:high ss_hot:ss:100:1.6:high \
	ff_cold:ff:-20:1.98:low ff_hot_lv:ff:100:1.6:low sf_cold:sf:-20:1.8:typical \
	sf_hot:sf:100:1.8:typical fs_cold:fs:-20:1.8:typical fs_hot:fs:100:1.8:typical \
	ss_rclow:ss:100:1.6:low ff_rchigh:ff:-20:1.98:high

# $(1) is the script's part, range or all; corners run in batches of BUDGET_JOBS, and
# each script runs two ngspice processes at a time
BUDGET_JOBS ?= 3

define loop_budget
@mkdir -p build/budget
@cat $(NETLISTS) > build/budget/cells.spice
@status=0; files=; dirs=; running=0; \
for entry in $(BUDGET_TABLE); do \
  set -- $$(echo $$entry | tr ':' ' '); \
  case " $(CORNERS) " in *" $$1 "*) ;; *) continue ;; esac; \
  dir=build/budget/$$1; rescap=$$5; params=$$5; [ $$5 = typical ] && params=nom; \
  mkdir -p $$dir/run; \
  printf 'set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset num_threads=1\n' \
    > $$dir/run/.spiceinit; \
  { echo "* $$1"; \
    echo ".param MC_MM_SWITCH=0"; echo ".param MC_PR_SWITCH=0"; \
    echo ".param corner_factor=1"; echo ".param process_mc_factor=1"; echo ".param mismatch_factor=1"; \
    echo ".include $(KIT)/continuous/parameters_fet_$$2.spice"; \
    echo ".include $(KIT)/continuous/parameters_res_$$params.spice"; \
    echo ".include $(KIT)/continuous/parameters_cap_$$params.spice"; \
    for part in global fet bjt diodes resistors capacitors; do \
      echo ".include $(KIT)/continuous/models_$$part.spice"; done; \
    echo ".include $(KIT)/corners/$$2.spice"; \
    echo ".include $(KIT)/corners/$$2/specialized_cells.spice"; \
    echo ".include $(KIT)/rescap/res_$${rescap}__cap_$$rescap.spice"; \
    echo ".include $(KIT)/rescap/res_$${rescap}__cap_$${rescap}__lin.spice"; \
    echo ".option seed=1 "; echo ".temp $$3"; echo ".param vdd=$$4"; } > $$dir/header.spice; \
  echo "$$1: $(PYTHON) scripts/loop_budget.py --part $(1) --work $$dir/run"; \
  { $(PYTHON) scripts/loop_budget.py --part $(1) --header $$dir/header.spice \
    --netlist build/budget/cells.spice --vdd $$4 --work $$dir/run > build/budget/$$1.txt; \
    echo $$? > $$dir/status; } & \
  files="$$files build/budget/$$1.txt"; \
  dirs="$$dirs $$dir"; \
  running=$$((running + 1)); \
  if [ $$running -ge $(BUDGET_JOBS) ]; then wait; running=0; fi; \
done; \
wait; \
test -n "$$files" || { echo "no corner of CORNERS in the table"; exit 1; }; \
for dir in $$dirs; do [ "$$(cat $$dir/status)" = 0 ] || { echo "$$dir: loop_budget.py failed"; status=1; }; done; \
$(PYTHON) scripts/loop_budget.py --table $$files; \
exit $$status
endef

.PHONY: tuning-range loop-budget
tuning-range loop-budget: CORNERS = tt ss_cold ss_hot ff_cold
tuning-range: $(NETLISTS)
	$(call loop_budget,range)

loop-budget: $(NETLISTS)
	$(call loop_budget,all)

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

# the lock transient at the four corners and 5 MHz, from the last signoff run
TUNER_RUNS := build/signoff/brotune/spec/tuner
.PHONY: tuner-corners-png
tuner-corners-png:
	$(PYTHON) scripts/plot_tuner.py $(foreach c,tt ss_cold ss_hot ff_cold,--label $(c)) $(foreach c,tt ss_cold ss_hot ff_cold,$(TUNER_RUNS)/$(c)_fref_5000000.0/tuner.dat) \
		--fref 5e6 --out doc/tuner_corners.png
