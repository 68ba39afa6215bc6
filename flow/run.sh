#!/usr/bin/env bash
# OpenROAD flow on tomtick_ctrl, then its violations and worst slack
# Usage: bash flow/run.sh [WORK]   (default $SIGNOFF_DIR, else build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/tomtick_ctrl/base
started=$(date +%s)

fail() {
    echo "error: $1" >&2
    [ -f "${2:-}" ] && tail -n 30 "$2" >&2
    exit 1
}

# Fresh run
# Make would keep results that a change to post_cts.tcl doesn't reach.
rm -rf "$work"/{logs,objects,reports,results,timing,drc}
mkdir -p "$work/timing" "$work/drc"

# KLayout deck on one thread
deck=$work/drc/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -qx 'threads(1)' "$deck" || fail "the KLayout deck no longer sets threads(4)"

# Flow
# The flow's make lvs fails as installed, so LVS is left out.
"${flow[@]}" finish > "$work/flow.log" 2>&1 || fail "the flow stopped" "$work/flow.log"
"${flow[@]}" KLAYOUT_DRC_FILE="$deck" drc >> "$work/flow.log" 2>&1 || fail "KLayout DRC stopped" "$work/flow.log"

# Timing at each corner
# We time the final netlist and SPEF with one corner's Liberty loaded at a
# time, as sign-off does, rather than take the flow's two-corner session.
corners=$("${flow[@]}" -s print-CORNERS | sed -n 's/^CORNERS: //p')
[ -n "$corners" ] || fail "the flow names no corners"
for corner in $corners; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$liberty" ] || fail "no Liberty for the $corner corner"
    TOMTICK_LIBERTY=$liberty TOMTICK_NETLIST=$results/6_final.v \
    TOMTICK_SPEF=$results/6_final.spef TOMTICK_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/slack.tcl" \
        > "$work/timing/$corner.rpt" 2>&1 || fail "OpenSTA stopped at the $corner corner" "$work/timing/$corner.rpt"
done

# Figures
# violations adds the detailed router's DRC markers, the antenna nets left
# after repair, the final report's slew, fanout and capacitance violations and
# the KLayout DRC markers on the final GDS.
echo "flow and timing took $(( $(date +%s) - started )) s"
python3 "$root/flow/report.py" "$work" $corners
