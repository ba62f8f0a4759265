#!/usr/bin/env python3
"""Load bench: what each master and slave node carries besides its own unit's output, at 5 MHz."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import bench_run  # noqa: E402
from bench_run import BenchError, environment, run_deck  # noqa: E402

FREQ = 5e6

# locked controls at tt, from the slave bench
VTN = 1.136
VQN = 0.609

# the Q integrator's locked level at tt, as in the detector block bench; here it only keeps
# the error cascode that terminates the detector's drain in saturation
QINT = 0.70

# the phase detector's quad is held in one state per ac run
CLOCK_LEVELS = {"low": 0, "high": 1}

# element lines: {p} {n} the driven pair, {t} the element's own nodes, {b} the pair's tune_bias.
# a unit output that is no driven node keeps only its own 2 pF; 1 GH closes it at dc alone
UNIT_FREE = "l{t} {t}_p {t}_n 1e9"
SHORT = ["x{t} {p} {n} vdd vdd 0 tune_short"]
# the twins of m1's loads that m2, s1 and s2 carry: a detector with its outputs on vdd, and
# MIM for the comparator's and phase detector's gates
DUMMY_DET = ["x{t} {p} {n} {b}_vtap vdd vdd vdd vdd 0 tune_det"]
DUMMY_CAPS = ["x{t}_p {p} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1",
              "x{t}_n {n} 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1"]

LOADS = {
    "m1": {
        "u2": ["x{t} {p} {n} {b}_vcm {b}_vcm {t}_p {t}_n vtn vqn {b}_vcm {b}_u2 vdd 0 tune_unit", UNIT_FREE],
        "pd": ["x{t} {p} {n} clkb clk vdd vc {b}_pd vdd 0 vdd tune_pd"],
        "det": ["x{t} {p} {n} {b}_vtap {t}_iosc {t}_iosc2 vdd vdd 0 tune_det",
                "x{t}_ref sq_p sq_n {b}_vtap {t}_iref {t}_iref2 vdd vdd 0 tune_det",
                "x{t}_qamp {t}_iosc {t}_iref qint {t}_itq {b}_vcm {b}_vtap {t}_vqn vdd 0 {t}_iosc2 {t}_iref2 vdd"
                " tune_qamp",
                "x{t}_vi vc {b}_mid {t}_vtn {t}_itq {b}_vi vdd 0 tune_vi",
                "c{t}_vtn {t}_vtn 0 150f",
                "c{t}_vqn {t}_vqn 0 150f"],
        "comp": ["x{t} {p} {n} {t}_vco {b}_comp vdd 0 tune_comp", "c{t}_vco {t}_vco 0 10f"],
        "short": SHORT,
    },
    "m2": {
        "u1": ["x{t} {n} {p} {b}_vcm {b}_vcm {t}_p {t}_n vtn vqn {b}_vcm {b}_u1 vdd 0 tune_unit", UNIT_FREE],
        "short": SHORT,
        "det": DUMMY_DET,
        "caps": DUMMY_CAPS,
    },
    "s1": {
        "u4": ["x{t} {p} {n} {t}_n {t}_p {t}_p {t}_n vtn vqn {b}_vcm {b}_u4 vdd 0 tune_unit"],
        "det": DUMMY_DET,
        "caps": DUMMY_CAPS,
        "short": SHORT,
    },
    "s2": {
        "det": DUMMY_DET,
        "u3": ["x{t} {n} {p} {b}_vcm {b}_vcm {t}_p {t}_n vtn vqn {b}_vcm {b}_u3 vdd 0 tune_unit", UNIT_FREE],
        "u4": ["x{t} {b}_vcm {b}_vcm {n} {p} {p} {n} vtn vqn {b}_vcm {b}_u4 vdd 0 tune_unit"],
        "short": SHORT,
        "load": ["x{t} {p} {n} {b}_vcm {b}_vcm {t}_p {t}_n vtn vqn {b}_vcm {b}_u1 vdd 0 tune_unit",
                 "r{t} {t}_p {t}_n 100k",
                 "c{t}_p {t}_p 0 2p",
                 "c{t}_n {t}_n 0 2p",
                 "c{t}_ip {p} 0 50f",
                 "c{t}_in {n} 0 50f"],
    },
}

# U4 drives s2 with its own B input on s2, so its element there is U4 as drawn less a unit
# whose inputs sit at vcm, the way U1, U2 and U3 drive their nodes
DRIVER = ["x{t} {b}_vcm {b}_vcm {b}_vcm {b}_vcm {p} {n} vtn vqn {b}_vcm {b}_u1 vdd 0 tune_unit"]
DRIVER_IN_LOAD = ("s2", "u4")

# the comparator has no small-signal state at its trip point, which m1 crosses twice a period:
# with equal inputs ngspice finds it metastable (negative capacitance) or latched with one side
# at high gain, near 100 fF that falls to 25 fF by 10 mV of offset. It enters at its
# describing function at the locked amplitude instead, from a transient of its own
SWING = ("m1", "comp")
SWING_PP = 0.332
SWING_PERIODS = 8
SWING_SPAN = 2


def ac_pairs():
    # every node with all its loads, then every load alone on a pair of its own
    found = {f"all_{node}": [(node, name) for name in elements if (node, name) != SWING]
             for node, elements in LOADS.items()}
    for node, elements in LOADS.items():
        found.update({f"{node}_{name}": [(node, name)] for name in elements if (node, name) != SWING})
    found["driver"] = [(None, "driver")]
    return found


def swing_pair():
    return "_".join(SWING)


def pair_lines(pair, elements, drive_p, drive_n):
    lines = [
        f"* {pair}",
        f"iib_{pair} vdd {pair}_ibias 10u",
        f"x{pair}_bias {pair}_ibias {pair}_vcm {pair}_mid {pair}_vtap {pair}_u1 {pair}_u2 {pair}_u3 {pair}_u4"
        f" {pair}_pd {pair}_vi {pair}_comp {pair}_clamp vdd 0 tune_bias",
        f"e{pair} {pair}_ref 0 {pair}_vcm 0 1",
        f"v{pair}_p {pair}_p {pair}_ref {drive_p}",
        f"v{pair}_n {pair}_n {pair}_ref {drive_n}",
    ]
    for node, name in elements:
        element = DRIVER if node is None else LOADS[node][name]
        names = {"p": f"{pair}_p", "n": f"{pair}_n", "t": f"{pair}_{name}", "b": pair}
        lines += [line.format(**names) for line in element]
    return lines + [""]


def common_lines(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "vsup vdd 0 {vdd}",
        f"vhtn vtn 0 {VTN}",
        f"vhqn vqn 0 {VQN}",
        "",
        "* reference clock held, buffered as on chip",
        "vclk clk_ref 0 0",
        "xclk clk_ref clk clkb vdd 0 tune_clkbuf",
        "cw_clk clk 0 20f",
        "cw_clkb clkb 0 20f",
        "",
        "* vc at its preset vc_mid, reference square at its common mode, Q integrator held",
        "iib_control vdd control_ibias 10u",
        "xbias_control control_ibias control_vcm control_mid control_vtap control_u1 control_u2 control_u3"
        " control_u4 control_pd control_vi control_comp control_clamp vdd 0 tune_bias",
        "evc vc 0 control_mid 0 1",
        "vsq_p sq_p 0 0.9",
        "vsq_n sq_n 0 0.9",
        f"vqint qint 0 {QINT}",
        "",
    ]


def ac_deck(header, netlist, vdd):
    lines = common_lines("brotune node loads at the locked controls, ac", header, netlist)
    for pair, elements in ac_pairs().items():
        lines += pair_lines(pair, elements, "dc 0 ac 0.5", "dc 0 ac -0.5")

    lines += [".control", "set num_threads=1"]
    for state, level in CLOCK_LEVELS.items():
        lines += [f"alter vclk dc = {level * vdd:g}", f"ac lin 1 {FREQ:g} {FREQ:g}"]
        for pair in ac_pairs():
            vector = f"{pair}_clk_{state}"
            lines += [f"let {vector}_re = real(i(v{pair}_n) - i(v{pair}_p))",
                      f"let {vector}_im = imag(i(v{pair}_n) - i(v{pair}_p))",
                      f"print {vector}_re {vector}_im"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def swing_deck(header, netlist):
    pair = swing_pair()
    amplitude = SWING_PP / 4
    stop = SWING_PERIODS / FREQ
    start = (SWING_PERIODS - SWING_SPAN) / FREQ
    lines = common_lines("brotune comparator load at the locked amplitude", header, netlist)
    lines += pair_lines(pair, [SWING], f"dc 0 sin(0 {amplitude:g} {FREQ:g})", f"dc 0 sin(0 {-amplitude:g} {FREQ:g})")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.25n {stop:g} 0 0.25n",
        f"let current = i(v{pair}_n) - i(v{pair}_p)",
        f"let in_phase = current * sin({2 * math.pi * FREQ:.10g} * time)",
        f"let quadrature = current * cos({2 * math.pi * FREQ:.10g} * time)",
        f"meas tran {pair}_in_phase integ in_phase from={start:g} to={stop:g}",
        f"meas tran {pair}_quadrature integ quadrature from={start:g} to={stop:g}",
        f"print {pair}_in_phase {pair}_quadrature",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run_deck(deck)


def value(values, name, deck):
    try:
        return values[name]
    except KeyError:
        raise BenchError(f"{deck} printed no {name}")


def run(folder, header, netlist, vdd):
    ac, ac_seconds = ngspice(folder, "loads", ac_deck(header, netlist, vdd))
    swing, swing_seconds = ngspice(folder, "comparator", swing_deck(header, netlist))

    # per side, less the driver where the load holds one, averaged over the clock states
    omega = 2 * math.pi * FREQ
    loads = {}
    for pair, elements in ac_pairs().items():
        total = 0j
        for state in CLOCK_LEVELS:
            vector = f"{pair}_clk_{state}"
            y = complex(value(ac, f"{vector}_re", "loads.sp"), value(ac, f"{vector}_im", "loads.sp"))
            if DRIVER_IN_LOAD in elements:
                y -= complex(value(ac, f"driver_clk_{state}_re", "loads.sp"),
                             value(ac, f"driver_clk_{state}_im", "loads.sp"))
            total += y
        loads[pair] = total / len(CLOCK_LEVELS)

    # fundamental over whole periods
    pair = swing_pair()
    scale = 2 / (SWING_PP / 2 * SWING_SPAN / FREQ)
    comparator = complex(value(swing, f"{pair}_in_phase", "comparator.sp"),
                         value(swing, f"{pair}_quadrature", "comparator.sp")) * scale
    loads[pair] = comparator
    loads[f"all_{SWING[0]}"] += comparator

    figures = {}
    capacitance = {}
    for node in LOADS:
        y = loads[f"all_{node}"]
        capacitance[node] = y.imag / omega * 1e15
        figures[f"c_{node}_ff"] = capacitance[node]
        figures[f"g_{node}_us"] = y.real * 1e6
    figures["m2_m1_ff"] = capacitance["m2"] - capacitance["m1"]
    figures["s1_m1_ff"] = capacitance["s1"] - capacitance["m1"]
    figures["s2_m2_ff"] = capacitance["s2"] - capacitance["m2"]

    # each element alone
    for node, elements in LOADS.items():
        for name in elements:
            y = loads[f"{node}_{name}"]
            figures[f"c_{node}_{name}_ff"] = y.imag / omega * 1e15
            figures[f"g_{node}_{name}_us"] = y.real * 1e6
    figures["ac_run_s"] = ac_seconds
    figures["swing_run_s"] = swing_seconds
    return figures


def main():
    return bench_run.main("load_bench.py", run, environment)


if __name__ == "__main__":
    sys.exit(main())
