brotune
=======

brotune is the master-slave tuning IP for the 5 MHz gm-C video filters of a SKY130 chip. A
quadrature oscillator, two OTA-C integrator units in a loop, is phase-locked to the reference
clock through a MOS Gilbert-cell phase detector, an RC loop filter and a V/I converter. An
amplitude loop compares the oscillator's mean square with that of a 230 mVpp reference square
in two matched square-law detectors, and sets the units' Q so that their excess phase cancels.
The two control voltages, `vtn` (gm) and `vqn` (Q), tune every slave channel built from the same
unit. The slave in this IP is a Butterworth lowpass biquad of Q 0.707 and cutoff 5 MHz.

![tuner at tt](doc/tuner_tt.png)

The plot shows the master's 8-cycle frequency, its differential peak-to-peak amplitude and the
lock flag from power-up at the typical corner (extracted unit, other cells from their
schematics; tuner bench run `tt fref=5e6` of `signoff run`; `make tuner-tt` makes the same
plot).

## Block diagram

```
                 +------------------- vtn (gm bus) -------------------+---------> channels
                 |   +--------------- vqn (Q bus) ---------------+    |
           +-----v---v-----+  m1   +---------------+             |    |
           |  tune_unit U1 |------>|  tune_unit U2 |--m2--+      |    |
           |   A <- -m2    |       |   A <- m1     |      |      |    |
           +---------------+       +---------------+      |      |    |
   m1 --+--> tune_pd <-- clkb,clk <-- tune_clkbuf <-- clk_ref    |    |
        |       | ipd                                     |      |    |
        |       v                                         |      |    |
        |   tune_lpf (vc) <-- tune_clamp (rst_n)                 |    |
        |       +--> tune_vi ------------------------------------------+
        +--> tune_comp --> vco_clk --> lock_detect --> lock (also the loop's gear)
        +--> tune_det (osc) --+
 sq_p,sq_n --> tune_det (ref) -+--> tune_qamp ---------------------+
 in_p,in_n --> B of U3 --s1--> A of U4 --s2--> out_p,out_n   (U3 A <- -s2, U4 B <- -s2)
 ibias --> tune_bias --> vcm, vc_mid, vtap, bias currents
```

## Results

Figures from `signoff run signoff/brotune.toml` on the previous circuit (B pair 17/12 of A, 110 fF trim on `m2`) unless a row names another run, fixed seeds: the drawn
`tune_unit` (Magic layout, capacitance extracted) in master and slave, every other cell from
its schematic. `signoff/pending` lists every row that is not met, with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| settle_5m0 (us, 5 MHz) | at most 40 | 9.5 | 12.4 | 13.2 | 8.6 | met |
| lock_4m5_5m5 (us, 4.5 / 5.5 MHz) | at most 80 | 11.1 / 10.7 | 20.8 / 34.3 | 15.5 / 20.5 | 14.6 / 10.1 | met |
| amplitude (mVpp) | 308.75 to 341.25 | 332.7 | 319.4 | 328.5 | 340.3 | met |
| freq_pp (%, 4.5 / 5.0 / 5.5 MHz, project row) | at most 0.2 | 0.040 / 0.171 / 0.016 | 0.034 / 0.072 / 0.032 | 0.028 / 0.175 / 0.024 | 0.048 / 0.095 / 0.023 | met |
| slave_fc (%, `signoff sim ... slave`, current circuit) | at most 3 | 0.39 | 2.04 | 2.21 | 1.10 | met |
| slave_q (same runs) | 0.6364 to 0.7778 | 0.719 | 0.727 | 0.721 | 0.725 | met |
| slave_fc_sigma (%, 20 samples, before the B ratio change) | at most 1 | 7.2 (19 samples gave a value) | | | | open |
| supply_current (mA) | at most 3.5 | 1.182 | | | | met |
| function_tt | locked | 1 | | | | met |
| function | locked | 1 | 1 | 1 | 1 | met |
| cmfb_phase_margin (deg) | at least 45 | 68.8 | 75.2 | 73.8 | 64.6 | met |
| pll_phase_margin, amp_phase_margin, model_vc, model_hd3 | | model not built | | | | open |
| logic_bench, logic_reset, flow rows | | not built | | | | open |

The drawn unit has its own configuration, `signoff run signoff/tune_unit.toml`: DRC clean,
LVS match by netgen, capacitance extracted, 7630.7 um2, its common-mode loop row at tt, ss_hot
and ff_cold, and the planted missing contact caught by LVS; it ends in SIGNOFF PASS.

The planted fault of `brotune` (common-mode sense inverted in `tune_unit`, schematic and
layout) is caught by `cmfb_phase_margin`. The supply current leaves out the lock detector,
which runs as co-simulated logic. Block budgets (tuning range, both loops' gain and margin
at every corner) are in `doc/datasheet.rst`, from `make loop-budget`.

## Use

Two commands do all set-up on a fresh machine of this kind (the EDA tools, the sky130 kit and
`signoff` come with it; `scripts/setup.sh` stops with their names where one is missing, and
installs the Python packages):

    make tuner-tt    # the whole tuner at tt from power-up, its figures and doc/tuner_tt.png
    make test        # build, measurement tests, then signoff run on each configuration

`signoff` is the project's sign-off tool and is needed to run the benches; only a last line of
`SIGNOFF PASS` means signed off. `make test` ends in `SIGNOFF OPEN` while rows stand in
`signoff/pending`.

Block benches outside CI: `make loop-budget` and `make tuning-range` (four corners unless
`CORNERS=...` names others, crossings included), `make det-cm`, `make clamp-preset` (four
corners each), `make pd-harmonics CORNERS=...`, `make comp-delay CORNERS=...` (tt unless named),
`make pd-offset-mc` (tt unless `PD_MC_LIB`, `PD_MC_TEMP` and `PD_MC_VDD` name another corner),
`make det-mismatch`, `make mismatch-acquisition` (the tuner from reset with three fixed
mismatch seeds at ss_hot with 5.5 MHz and at ff_cold with 4.5 MHz), `make lock-cosim`, and
`make long-reset` (the tuner with a 100 us reset).
`make layout` draws the unit, `make layout-png` its picture.

## Tree

| Path | Contents |
|---|---|
| `xschem/` | the eleven leaf cells, netlisted by `make` into `build/` |
| `layout/` | the unit's layout, a Magic Tcl script |
| `spice/` | the hand-written levels `tune_core`, `tune_slave`, `brotune`, and the lock detector's `d_cosim` wrapper |
| `rtl/` | `lock_detect` in SystemVerilog, run in the transient through Icarus |
| `benches/` | ngspice decks: `tuner`, the slave bench's two runs, `unit_cmfb`, block benches and the loop-budget benches |
| `scripts/` | the measurement of the tuner and slave figures, set-up and plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, notes on design failures |

## Run time

The tuner bench with the extracted unit took 28.5 minutes of wall time for its 85 us (run
`tuner tt fref=5e6` of `make signoff` in the work tree, while 11 ngspice runs shared the
8 cores); a slave run from reset took 6.5 to 8.7 minutes.
`signoff run` of both configurations took 70 minutes on 8 cores in the work tree (`make
signoff`, 435 CPU minutes, with other runs beside it), and the whole of CI on a clean clone
took 53 minutes (`ci wall time: 3204 s`, 391 CPU minutes), most of them in the 24 slave runs
from reset; this is above the plan's 30 minutes.
