#!/usr/bin/env bash
# tulip_ctrl place and route
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
out="$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd)"
work="$out/orfs"
results="$work/results/ihp-sg13g2/tulip_ctrl/base"
liberty="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

fail() {
  echo "run_flow.sh: $*" >&2
  exit 1
}

# Check the tools and the flow
for tool in make yosys openroad sta python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
test -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"

# Run the stock flow in an empty work folder
# TMPDIR is kept short because ABC can hang on a long one.
rm -rf "$work"
mkdir -p "$work"
echo "# flow: running the stock flow in $work"
start=$SECONDS
(cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2) \
  > "$out/flow.log" 2>&1 || fail "the flow failed, see $out/flow.log"
echo "# flow: done in $((SECONDS - start)) s"

# Time each corner alone on the routed netlist
for corner in slow fast; do
  case $corner in
    slow) library="$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) library="$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  echo "# flow: timing the $corner corner"
  STA_CORNER=$corner STA_LIBERTY="$library" \
    STA_NETLIST="$results/6_final.v" STA_SPEF="$results/6_final.spef" \
    STA_SDC="$root/flow/tulip_ctrl.sdc" STA_REPORT="$out/sta_$corner.rpt" \
    sta -no_splash -exit "$root/flow/corner_sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at the $corner corner, see $out/sta_$corner.log"
  if grep -q -E '^(Error|Warning)' "$out/sta_$corner.log"; then
    fail "OpenSTA reported a problem at the $corner corner, see $out/sta_$corner.log"
  fi
done

# Read the figures
python3 "$root/scripts/flow_figures.py"
