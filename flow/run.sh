#!/usr/bin/env bash
# rx_logic through the stock OpenROAD flow on asap7, then sign-off timing and power
# of the routed design at the slow, fast and typical corners.
#   flow/run.sh [WORK]     WORK defaults to build/flow; FLOW_CORES threads (default 4)
# The routed design is kept with a key of every file the implementation reads
# (the RTL, config.mk, the constraints, the on-chip variation, the two hooks and
# the tools' versions); while the key holds, only the sign-off timing runs again.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts folder}"
logs=$work/logs/asap7/rx_logic/base
results=$work/results/asap7/rx_logic/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-4}")

key=$(
  cd "$root"
  sha256sum rtl/*.sv flow/config.mk flow/rx_logic.sdc flow/ocv.sdc flow/pre_cts.tcl flow/post_cts.tcl
  echo "$FLOW_HOME"
  openroad -version
  yosys -V
)
key=$(sha256sum <<<"$key" | cut -c1-16)

if [[ -f $work/implementation.key && $(<"$work/implementation.key") == "$key" &&
      -f $results/6_final.odb && -f $results/6_final.spef && -f $logs/5_2_route.log ]]; then
  echo "flow: the routed design of key $key is reused"
else
  rm -rf "$work"
  mkdir -p "$work"
  # The flow reads one constraint file: the project's constraints and the on-chip variation
  cat "$root/flow/rx_logic.sdc" "$root/flow/ocv.sdc" > "$work/rx_logic_flow.sdc"
  "${flow[@]}" "$logs/6_report.log"
  echo "$key" > "$work/implementation.key"
fi

# Each corner alone
rm -f "$logs"/analysis_*.log "$work"/reports/asap7/rx_logic/base/timing_*.sdc
for corner in slow:SLOW_LIB_FILES fast:FAST_LIB_FILES typical:TC_NLDM_LIB_FILES; do
  RX_CORNER=${corner%%:*} RX_LIBS=${corner#*:} RX_FLOW_DIR="$root/flow" \
    "${flow[@]}" RUN_SCRIPT="$root/flow/signoff_sta.tcl" RUN_LOG_NAME_STEM="analysis_${corner%%:*}" run
done
