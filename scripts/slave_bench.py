#!/usr/bin/env python3
"""Slave bench: brotune locked from reset, then an AC of a slave channel at the controls it reached."""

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
                "vtn_ripple_mv"]
AC_FIGURES = ["unit_fu_hz", "unit_fu_up_hz"]

# a fixed offset keeps the AC run's mismatch draws apart from those of the lock run
AC_SEED_OFFSET = 7919

# held controls step up by this much for the unit's df/dvtn
VTN_STEP = 0.01


def environment():
    folder, header, netlist, vdd = bench_run.environment()
    fref = float(os.environ.get("SIGNOFF_FREF", "5e6"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return folder, header, netlist, vdd, fref, seed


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


def run(folder, header, netlist, vdd, fref, seed):
    if not COSIM_IMAGE.is_file():
        raise BenchError(f"no {COSIM_IMAGE}, the lock detector's image (make cosim)")
    levels = copy_levels(folder)
    common = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "LEVELS": levels, "FREF": f"{fref:g}"}

    # lock run
    settings = {"TSTOP": TSTOP, "MAX_BLOCKS": MAX_BLOCKS, "VTN_BAND": f"{VTN_BAND:g}", "VQN_BAND": f"{VQN_BAND:g}",
                "LOCK_LEVEL": f"{0.8 * vdd:g}"}
    lock, lock_seconds = ngspice(folder, "slave_lock", "slave_lock.sp", dict(common, **settings))
    if "lock_rise_us" not in lock:
        raise BenchError(f"lock did not rise within {TSTOP}s, see {folder / 'slave_lock.log'}")
    if "unsettled_blocks" in lock:
        swing = f", vtn's last three averages span {lock['vtn_swing_mv']:.2f} mV" if "vtn_swing_mv" in lock else ""
        raise BenchError(f"the controls did not settle in {lock['unsettled_blocks']:.0f} blocks of five periods "
                         f"after lock rose at {lock['lock_rise_us']:.2f} us{swing}")
    require(lock, LOCK_FIGURES, "slave_lock.sp")
    if lock["lock_min"] < 0.8 * vdd:
        raise BenchError(f"lock fell again within the averaging span (down to {lock['lock_min']:.3f} V)")

    # ac run
    held = {"VTN": f"{lock['vtn_avg']:.6f}", "VQN": f"{lock['vqn_avg']:.6f}", "VCM": f"{lock['vcm_avg']:.6f}",
            "VTAP": f"{lock['vtap_avg']:.6f}", "VTN_UP": f"{lock['vtn_avg'] + VTN_STEP:.6f}",
            "SEED": seed + AC_SEED_OFFSET}
    unit, ac_seconds = ngspice(folder, "slave_ac", "slave_ac.sp", dict(common, **held))
    require(unit, AC_FIGURES, "slave_ac.sp")
    try:
        slave = measure.measure_slave(str(folder / "slave_ac.dat"), fref)
    except measure.MeasureError as error:
        raise BenchError(str(error))

    fu = unit["unit_fu_hz"]
    dfdv = (unit["unit_fu_up_hz"] - fu) / VTN_STEP
    if dfdv <= 0:
        raise BenchError(f"the unit's f_u does not rise with vtn ({dfdv / 1e6:.3f} MHz/V)")
    figures = dict(slave)
    figures.update({
        "unit_fu_mhz": fu / 1e6,
        "unit_dfdvtn_mhz_per_v": dfdv / 1e6,
        "lock_rise_us": lock["lock_rise_us"],
        "tran_end_us": lock["tran_end_us"],
        "vtn_v": lock["vtn_avg"],
        "vqn_v": lock["vqn_avg"],
        "vcm_v": lock["vcm_avg"],
        "vtap_v": lock["vtap_avg"],
        "vtn_ripple_mv": lock["vtn_ripple_mv"],
        "vtn_ripple_pct": lock["vtn_ripple_mv"] * 1e-3 * dfdv / fu * 100,
        "lock_run_s": lock_seconds,
        "ac_run_s": ac_seconds,
    })
    return figures


def main():
    return bench_run.main("slave_bench.py", run, environment)


if __name__ == "__main__":
    sys.exit(main())
