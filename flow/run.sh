#!/usr/bin/env bash
# lock_detect through the stock OpenROAD flow for sky130hd to detailed route; slack at its slow
# and fast corners with a 5 % derate, and power at tt with both clocks at 5 MHz
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
liberty=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
export RESULTS_DIR=results/sky130hd/lock_detect/base
export SLOW_LIB=$liberty/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB=$liberty/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB=$liberty/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export FLOW_SDC=../../flow/lock_detect.sdc
export ACTIVITY_VCD=lock_detect_activity.vcd

fail() {
  echo "run.sh: $1 failed, see $work/$2" >&2
  exit 1
}

run() {
  # fresh run, so that the figures follow the RTL, the SDC and config.mk alike
  mkdir -p $work
  rm -rf $work/logs $work/objects $work/reports $work/results $work/$ACTIVITY_VCD

  # stock flow
  (cd $work && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=../../flow/config.mk WORK_HOME=. NUM_CORES=2 finish) \
    > $work/flow.log 2>&1 || fail "the flow" flow.log

  # gate-level activity for the power figure
  (cd $work && iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o activity.vvp ../../tb/lock_detect_activity_tb.sv \
      $RESULTS_DIR/6_final.v $liberty/verilog/primitives.v $liberty/verilog/sky130_fd_sc_hd.v && vvp -n activity.vvp) \
    > $work/activity.log 2>&1 || fail "the activity simulation" activity.log

  # reports
  (cd $work && openroad -exit -no_init -threads 2 ../../flow/slack.tcl) > $work/slack.log 2>&1 || fail "the slack report" slack.log
  (cd $work && openroad -exit -no_init -threads 2 ../../flow/power.tcl) > $work/power.log 2>&1 || fail "the power report" power.log

  ${PYTHON:-python3} scripts/flow_bench.py $work
}

TIMEFORMAT='run.sh: %0R s wall, %0U s user and %0S s system cpu'
time run
