#!/usr/bin/env bash
# rx_logic through the stock OpenROAD flow on asap7, then sign-off timing and power
set -euo pipefail
shopt -s inherit_errexit
export LC_ALL=C

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts folder}"
cores=${FLOW_CORES:-4}

# flow/run.sh [--key] [WORK], where --key prints the implementation key alone
key_only=0
if [[ ${1:-} == --key ]]; then
  key_only=1
  shift
fi
work=$(realpath -m "${1:-$root/build/flow}")
logs=$work/logs/asap7/rx_logic/base
results=$work/results/asap7/rx_logic/base
reports=$work/reports/asap7/rx_logic/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$cores")

# Implementation key
# While the key holds, only the sign-off timing runs again. Project files are
# named from the project's root, so that a copy of the project keeps its key.
# signoff_sta.tcl, activity.py and activity_tb.sv stay out because only the
# analysis reads them, and the activity keeps a digest of its own inputs. We hash
# the whole asap7 platform and the adder map in platforms/common rather than a
# list, since the flow's scripts find some platform files by their own paths.
implementation_inputs() {
  cd "$root"
  sha256sum -- rtl/*.sv flow/run.sh flow/config.mk flow/rx_logic.sdc flow/ocv.sdc \
    flow/pre_cts.tcl flow/post_cts.tcl

  cd "$FLOW_HOME"
  { find -L . -maxdepth 1 ! -type d -print0
    find -L scripts util platforms/common platforms/asap7 ! -type d -print0; } |
    sort -z | xargs -0 -r sha256sum --
  echo "flow home $FLOW_HOME"
  echo "cores $cores"

  # The tools' versions, of the executables that the flow itself runs
  local tools openroad yosys
  tools=$("${flow[@]}" -s --no-print-directory print-OPENROAD_EXE print-YOSYS_EXE)
  openroad=$(sed -n 's/^OPENROAD_EXE: *//p' <<<"$tools")
  yosys=$(sed -n 's/^YOSYS_EXE: *//p' <<<"$tools")
  if [[ -z $openroad || -z $yosys ]]; then
    echo "flow: the flow names no OpenROAD or Yosys executable" >&2
    return 1
  fi
  "$openroad" -version
  "$yosys" -V
}

inputs=$(implementation_inputs)
key=$(sha256sum <<<"$inputs" | cut -c1-16)
if (( key_only )); then
  echo "$key"
  exit 0
fi

if [[ -f $work/implementation.key && $(<"$work/implementation.key") == "$key" &&
      -f $results/6_final.odb && -f $results/6_final.spef && -f $logs/5_2_route.log &&
      -f $reports/synth_stat.txt ]]; then
  echo "flow: the routed design of key $key is reused"
else
  rm -rf "$work"
  mkdir -p "$work"
  # The flow reads one constraint file: the project's constraints and the on-chip variation
  cat "$root/flow/rx_logic.sdc" "$root/flow/ocv.sdc" > "$work/rx_logic_flow.sdc"
  "${flow[@]}" "$logs/6_report.log"
  echo "$key" > "$work/implementation.key"
fi

# Switching activity of the routed netlist in a locked lane, for the power at typical
python3 "$root/flow/activity.py" --netlist "$results/6_final.v" "$work/activity"

# Each corner alone
rm -f "$logs"/analysis_*.log "$reports"/timing_*.sdc
for corner in slow:SLOW_LIB_FILES fast:FAST_LIB_FILES typical:TC_NLDM_LIB_FILES; do
  RX_CORNER=${corner%%:*} RX_LIBS=${corner#*:} RX_FLOW_DIR="$root/flow" RX_ACTIVITY="$work/activity" \
    "${flow[@]}" RUN_SCRIPT="$root/flow/signoff_sta.tcl" RUN_LOG_NAME_STEM="analysis_${corner%%:*}" run
done
