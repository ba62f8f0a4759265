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

The plot shows the frequency and the differential peak-to-peak amplitude of each cycle of the
master and the lock flag from power-up at the typical corner (extracted unit, other cells from
their schematics; tuner bench run `tt fref=5e6` of `signoff run` in the clean-clone CI of
ecaacea; `make tuner-tt` makes the same plot).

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

Figures from `signoff run signoff/brotune.toml` in CI on a clean clone of commit ecaacea
(`make test`), fixed seeds: the drawn `tune_unit` (Magic layout, capacitance extracted, the
fingers of each device folded into one) in master and slave, every other cell from its
schematic; the model rows come from the model bench of the same run. The tuner reads the
frequency over each cycle of `m1`. `doc/datasheet.rst` gives the same table with the other
figures of the run. `signoff/pending` lists every row that is not met, with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ss_hot_hi | ff_cold | State |
|---|---|---|---|---|---|---|---|
| settle_5m0 (us, 5 MHz) | at most 40 | 6.6 | 11.8 | 12.8 | 41.2 | 8.2 | open at ss_hot_hi |
| lock_4m5_5m5 (us, 4.5 / 5.5 MHz) | at most 80 | 7.3 / 9.4 | 15.9 / 18.3 | 9.7 / 33.4 | 11.5 / no lock | 9.1 / 8.7 | open at ss_hot_hi |
| amplitude (mVpp) | 308.75 to 341.25 | 332.8 | 318.8 | 327.8 | 355.4 | 338.6 | open at 1.98 V and 100 C, with every process |
| freq_pp (%, 4.5 / 5.0 / 5.5 MHz, project row) | at most 0.2 | 0.041 / 0.075 / 0.019 | 0.040 / 0.097 / 0.020 | 0.031 / 0.100 / 0.023 | 0.041 / 0.133 / none | 0.045 / 0.080 / 0.030 | open at ss_hot_hi |
| gear_step (%, 4.5 / 5.0 / 5.5 MHz, project row) | at most 0.5 | 0.17 / 0.29 / 0.09 | 0.15 / 0.25 / 0.21 | 0.10 / 0.27 / 0.07 | 0.08 / 0.21 / none | 0.14 / 0.40 / 0.18 | open at ss_hot_hi |
| short_reset (us, project row) | at most 40 | 6.2 | 20.0 | 9.6 | 41.1 | 6.3 | open at ss_hot_hi |
| short_reset_function (project row) | locked | 1 | 1 | 1 | 1 | 1 | met |
| slave_fc (%, size of the error) | at most 3 | 0.90 | 1.80 | 1.15 | 0.19 | 0.35 | met |
| slave_q | 0.6364 to 0.7778 | 0.732 | 0.744 | 0.734 | 0.723 | 0.742 | met |
| slave_fc_sigma (%, 20 samples) | at most 1 | 2.78 over the 18 samples that gave a value | | | | | open |
| load_m2_m1, load_s1_m1, load_s2_m2 (fF, project rows) | 20, 10, 100 | -1.2, +1.3, +95.0 | +2.7, +4.8, +89.3 | +8.2, +9.4, +93.8 | +9.7, +10.8, +94.5 | -10.7, -7.3, +96.5 | load_s1_m1 open at ss_hot_hi |
| supply_current (mA, with the slave's load unit) | at most 3.5 | 1.158 | | | | | met |
| function_tt, function | locked | 1 | 1 | 1 | 1 | 1 | met |
| cmfb_phase_margin (deg) | at least 45 | 66.9 | 73.6 | 71.9 | 68.0 | 62.9 | met |
| pll_phase_margin (deg, model) | at least 45 | 57.5 | 53.6 | 52.8 | 60.2 | 56.0 | met |
| amp_phase_margin (deg, model) | at least 45 | 62.2 | 50.4 | 61.8 | 62.6 | 55.7 | met |
| model_vc (%, model against extracted) | at most 5 | 1.30 | 0.61 | 0.86 | 1.31 | 3.47 | met |
| model_hd3 (dBc, model, stretch) | below -40 | -55.9 | -58.3 | -59.2 | -59.9 | -48.6 | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | met |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 44.687, 0.092 | | | | | met |

The amplitude misses at 1.98 V and 100 C with every process, not at ss alone: the tuner bench
at 5 MHz, outside CI, reads 361.6 mVpp with typical and 370.6 mVpp with fast transistors there.
The supply current includes the one unit that loads the slave's output, which the tuner bench
powers from the IP's supply; without it the IP draws 0.979 mA at tt (tuner bench, outside CI).
`gear_step` is the largest frequency error of a single cycle over the 5 us after `lock` rose,
and the two `short_reset` rows run the tuner with the supply ramped in 10 ns and `rst_n`
released 2 us after it reached 1.60 V, the shortest reset that the datasheet allows.

The drawn unit has its own configuration, `signoff run signoff/tune_unit.toml`: DRC clean,
LVS match by netgen, capacitance extracted, 8158.9 um2, its common-mode loop row at tt, ss_hot
and ff_cold, and the planted missing contact caught by LVS; it ends in SIGNOFF PASS.

The planted faults of `brotune` are caught: the common-mode sense inverted in `tune_unit`
(schematic and layout) by `cmfb_phase_margin`, the loop filter's zero resistor shorted by
`pll_phase_margin`, and the lock window one reference cycle short by `logic_bench`. The supply
current leaves out the lock detector, which runs as co-simulated logic; its flow gives 22.0 uW
at tt with both clocks at 5 MHz. Block budgets (tuning range, both loops' gain and margin
at every corner) are in `doc/datasheet.rst`, from `make loop-budget`.

## Use

Two commands do all set-up on a fresh machine of this kind (the EDA tools, the sky130 kit and
`signoff` come with it; `scripts/setup.sh` stops with their names where one is missing, and
installs the Python packages into a virtual environment, `build/venv`, from which every script
runs):

    make tuner-tt    # the whole tuner at tt from power-up, its figures and doc/tuner_tt.png
    make test        # build, measurement tests, then signoff run on each configuration

`signoff` is the project's sign-off tool and is needed to run the benches; only a last line of
`SIGNOFF PASS` means signed off. `make test` ends in `SIGNOFF OPEN` while rows stand in
`signoff/pending`.

Block benches outside CI run under `signoff sim` with the corners and cells of
`benches/blocks/blocks.toml`, so that every bench gets signoff's ngspice settings; each target
has its run folder under `build/blocks/`. `make loop-budget` and `make tuning-range` run the
five corners of the specification unless `CORNERS="..."` names others (the crossings
ff_hot_lv, sf_cold, sf_hot, fs_cold, fs_hot, ss_rclow and ff_rchigh run only when named);
`make det-cm` and `make clamp-preset` run the five corners; `make pd-harmonics`,
`make comp-delay` and `make lock-cosim` run tt unless `CORNERS` names others; `make pd-offset-mc`,
`make det-mismatch` and `make unit-cm-mc` run 20 fixed mismatch seeds at tt, or at the corner
that `CORNERS` names, and print the sample mean and sigma. `make mismatch-acquisition` runs the
tuner from reset with three fixed mismatch seeds at ss_hot with 5.5 MHz and at ff_cold with
4.5 MHz, and `make long-reset` the tuner with a 100 us reset. `make logic` runs the lock
detector's testbench and reset test, `make flow` its OpenROAD flow. `make model-spectrum`,
`make model-sideband` and `make model-pullin` run the long records of the model.
`make layout` draws and extracts the unit, `make layout-repeat` builds it a second time and
compares the two extracted netlists byte for byte, and `make layout-png` draws its picture.
`make tuner-corners-png`, `make slave-png` and `make budget-png` draw the datasheet's curves
from the last runs.

## Tree

| Path | Contents |
|---|---|
| `xschem/` | the eleven leaf cells, netlisted by `make` into `build/` |
| `layout/` | the unit's layout and its extraction, Magic Tcl scripts |
| `spice/` | the hand-written levels `tune_core`, `tune_slave`, `brotune`, and the lock detector's `d_cosim` wrapper |
| `rtl/` | `lock_detect` in SystemVerilog, run in the transient through Icarus |
| `model/` | the real-number SystemVerilog model of both loops, run in Verilator |
| `tb/` | the lock detector's self-checking testbench (Verilator) and reset test (Icarus) |
| `flow/` | the stock OpenROAD flow settings and constraints for `lock_detect` on sky130hd |
| `benches/` | ngspice decks: `tuner`, `slave` (lock, then the channel's AC in the same run), `unit_cmfb`, the model's transistor decks, and the block benches with their configuration |
| `scripts/` | the measurement of the tuner and slave figures, the command benches (slave, loads, model, logic, flow, loop budget), the unit's finger folding, set-up and plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, notes on design failures |

## Run time

With the five corners, the model bench, the logic and flow benches, the two short-reset rows and
the planted faults, `make test` on a clean clone of commit ecaacea (8 cores, with block
benches of one or two cores beside it) took 43 minutes from the clone to the verdict: 25.4 minutes for
the brotune rows (20 tuner runs, 25 slave runs, five model and five loads runs, the logic and
flow benches) and 16.7 minutes for its three planted faults, of which `lpf_zero_short` reruns
the model bench at five corners. The extraction is written in a fixed order, so two clones
simulate the same netlist. In the clean-clone CI of 0559aea, however, slave samples 17 and 19
stalled in the held operating point for over 29 minutes, so the held operating point is not
yet bounded: the dynamic gmin stepping that it keeps can itself run that long; no sample
stalled in the CI of ecaacea. In that run a tuner run took 2.4 to 5.5 minutes and a slave run
1.9 to 4.4 minutes with the extracted unit. The design-failure note on the CI time gives the changes that brought it down
from 128 minutes.
