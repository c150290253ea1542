#!/bin/sh
# esparto_digital through the stock OpenROAD flow on sky130hd, into build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/esparto_digital/base
reports=$work/reports/sky130hd/esparto_digital/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# yosys-abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# synthesis to the routed and extracted design, on as many threads as nproc gives; sign-off sets
# OMP_NUM_THREADS=1, which nproc follows, so there the flow runs on one thread
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" finish

# slack on the final extraction, one corner a session
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    openroad -exit -no_init -log "$reports/timing_$name.log" <<TCL
read_liberty $lib_dir/sky130_fd_sc_hd__${corner#*:}.lib
read_db $results/6_final.odb
read_sdc $root/flow/esparto_digital.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_worst_slack -max -digits 3 > $reports/timing_$name.rpt
report_worst_slack -min -digits 3 >> $reports/timing_$name.rpt
report_checks -path_delay max -format full_clock_expanded >> $reports/timing_$name.rpt
report_checks -path_delay min -format full_clock_expanded >> $reports/timing_$name.rpt
TCL
done

# power at the typical corner with both clocks at 64 MHz, their rate in lock: the ports and the
# flip-flops take their switching from the logic's lock run (make activity), and OpenSTA
# propagates it through the gates; its default activity of 0.1 on every input goes to a second
# report for comparison
activity=$root/build/activity/lock.vcd
python3 "$root/flow/flop_activity.py" "$activity" esparto_lock_run.loop.digital \
    "$results/6_final.v" "$reports/flop_activity.tcl"
ESPARTO_DIV_PERIOD=15.625 openroad -exit -no_init -log "$reports/power_typ.log" <<TCL
read_liberty $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $root/flow/esparto_digital.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_power -digits 4 > $reports/power_default.rpt
read_vcd -scope esparto_lock_run/loop/digital $activity
source $reports/flop_activity.tcl
report_activity_annotation > $reports/power_annotation.rpt
report_power -digits 4 > $reports/power_typ.rpt
TCL
