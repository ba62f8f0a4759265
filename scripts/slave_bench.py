#!/usr/bin/env python3
"""Slave bench: brotune locked from reset, then, in the same run, the AC of a slave channel at the controls it reached."""

import os
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import bench_run  # noqa: E402
from bench_run import BenchError, run_deck  # noqa: E402

LEVELS = ["brotune.spice", "tune_core.spice", "tune_slave.spice", "lock_detect.spice"]
COSIM_IMAGE = ROOT / "build" / "lock_detect.vvp"

# a slow corner locks by 80 us at the latest, and the gear change at lock rings for a few us;
# the controls are read once three successive five-period averages agree; the search may
# run to TSTOP, because a mismatch sample can take more than 30 us after lock to settle
TSTOP = "100u"
MAX_BLOCKS = 60
VTN_BAND = 0.5e-3
VQN_BAND = 1e-3

LOCK_FIGURES = ["lock_rise_us", "tran_end_us", "lock_min", "vtn_avg", "vqn_avg", "vcm_avg", "vtap_avg",
                "vtn_ripple_mv", "vc_avg", "qint_avg"]
AC_FIGURES = ["vtn_op", "vqn_op", "vtn_up"]

# held vc steps up by this much for the channel's dfc/dvtn
VC_STEP = 0.01


def environment():
    folder, header, netlist, vdd = bench_run.environment()
    fref = float(os.environ.get("SIGNOFF_FREF", "5e6"))
    return folder, header, netlist, vdd, fref


def copy_levels(folder):
    levels = folder / "levels"
    levels.mkdir(exist_ok=True)
    for name in LEVELS:
        text = (ROOT / "spice" / name).read_text().replace("$ROOT", str(ROOT))
        (levels / name).write_text(text)
    return levels


def ngspice(folder, name, template, values):
    deck = folder / f"{name}.sp"
    deck.write_text(Template((ROOT / "benches" / template).read_text()).safe_substitute(values))
    return run_deck(deck)


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}: no {', '.join(missing)}")


def run(folder, header, netlist, vdd, fref):
    if not COSIM_IMAGE.is_file():
        raise BenchError(f"no {COSIM_IMAGE}, the lock detector's image (make cosim)")
    levels = copy_levels(folder)
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "LEVELS": levels, "FREF": f"{fref:g}",
              "TSTOP": TSTOP, "MAX_BLOCKS": MAX_BLOCKS, "VTN_BAND": f"{VTN_BAND:g}", "VQN_BAND": f"{VQN_BAND:g}",
              "LOCK_LEVEL": f"{0.8 * vdd:g}", "VC_STEP": f"{VC_STEP:g}"}
    printed, seconds = ngspice(folder, "slave", "slave.sp", values)

    # lock and settling
    if "lock_rise_us" not in printed:
        raise BenchError(f"lock did not rise within {TSTOP}s, see {folder / 'slave.log'}")
    if "unsettled_blocks" in printed:
        swing = f", vtn's last three averages span {printed['vtn_swing_mv']:.2f} mV" if "vtn_swing_mv" in printed else ""
        raise BenchError(f"the controls did not settle in {printed['unsettled_blocks']:.0f} blocks of five periods "
                         f"after lock rose at {printed['lock_rise_us']:.2f} us{swing}")
    require(printed, LOCK_FIGURES, "slave.sp")
    if printed["lock_min"] < 0.8 * vdd:
        raise BenchError(f"lock fell again within the averaging span (down to {printed['lock_min']:.3f} V)")

    # ac at the held controls
    require(printed, AC_FIGURES, "slave.sp")
    try:
        slave = measure.measure_slave(str(folder / "slave_ac.dat"), fref)
        up = measure.measure_slave(str(folder / "slave_ac_up.dat"), fref)
    except measure.MeasureError as error:
        raise BenchError(str(error))
    step = printed["vtn_up"] - printed["vtn_op"]
    if step <= 0:
        raise BenchError(f"vtn does not rise with vc ({step * 1e3:.3f} mV for {VC_STEP * 1e3:g} mV)")
    dfdv = (up["fc_mhz"] - slave["fc_mhz"]) / step
    if dfdv <= 0:
        raise BenchError(f"the slave's cutoff does not rise with vtn ({dfdv:.3f} MHz/V)")

    figures = dict(slave)
    figures.update({
        "dfc_dvtn_mhz_per_v": dfdv,
        "lock_rise_us": printed["lock_rise_us"],
        "tran_end_us": printed["tran_end_us"],
        "vtn_v": printed["vtn_avg"],
        "vqn_v": printed["vqn_avg"],
        "vcm_v": printed["vcm_avg"],
        "vtap_v": printed["vtap_avg"],
        "vtn_held_err_mv": (printed["vtn_op"] - printed["vtn_avg"]) * 1e3,
        "vqn_held_err_mv": (printed["vqn_op"] - printed["vqn_avg"]) * 1e3,
        "vtn_ripple_mv": printed["vtn_ripple_mv"],
        "vtn_ripple_pct": printed["vtn_ripple_mv"] * 1e-3 * dfdv / slave["fc_mhz"] * 100,
        "run_s": seconds,
    })
    return figures


def main():
    return bench_run.main("slave_bench.py", run, environment)


if __name__ == "__main__":
    sys.exit(main())
