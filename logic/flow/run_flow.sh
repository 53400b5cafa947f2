#!/bin/sh
# Stock ORFS flow of gayvar_trim, the kit's KLayout DRC, and the final timing at each corner
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(realpath -m "${1:-$root/build/logic_flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
results="$work/results/sky130hd/gayvar_trim/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
     DESIGN_CONFIG="$root/logic/flow/config.mk" finish drc >flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow failed, see $work/flow.log"
  exit 1
fi

# the routed block with its extracted parasitics, one scene for each Liberty corner
openroad -exit -no_init >timing.log 2>&1 <<TCL || { tail -n 20 timing.log; exit 1; }
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v40.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/logic/flow/gayvar_trim.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach scene {slow fast} {
  foreach delay {max min} {
    puts "slack \$scene \$delay"
    report_checks -path_delay \$delay -scenes \$scene -format slack_only -digits 4
  }
}
puts "antennas"
check_antennas
TCL
echo "flow done in $work"
