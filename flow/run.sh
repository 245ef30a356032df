#!/usr/bin/env bash
# sar_logic flow on sky130hd
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/sky130hd/sar_logic/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# copy the kit's DRC deck to run on one thread with the front-end rules
sed -e 's/^threads(4)$/threads(1)/' -e 's/^FEOL    = false/FEOL    = true/' \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
if ! grep -q '^threads(1)$' "$work/sky130hd.lydrc" || ! grep -q '^FEOL    = true' "$work/sky130hd.lydrc"; then
    echo "flow: the kit's DRC deck no longer has the threads and FEOL lines to change"
    exit 1
fi

# run the stock flow stage by stage
for stage in synth floorplan place cts route finish drc; do
    echo "flow: $stage"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" "$stage" >> "$work/orfs.log" 2>&1; then
        tail -30 "$work/orfs.log"
        echo "flow: $stage failed, see $work/orfs.log"
        exit 1
    fi
done

# time each corner alone
for corner in slow:ss_100C_1v60:max slow_cold:ss_n40C_1v60:max fast:ff_n40C_1v95:min typical:tt_025C_1v80:nom; do
    IFS=: read -r name liberty rc <<< "$corner"
    echo "flow: timing at the $name corner ($liberty, $rc RC)"
    if ! FLOW_CORNER=$name FLOW_LIB=$libs/sky130_fd_sc_hd__$liberty.lib \
            FLOW_RCX=$rules/rules.openrcx.sky130A.$rc.calibre FLOW_ODB=$results/6_final.odb \
            FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/corner_$name.rpt \
            openroad -no_init -exit -threads 1 "$root/flow/corners.tcl" > "$work/corner_$name.log" 2>&1; then
        tail -20 "$work/corner_$name.log"
        echo "flow: timing at the $name corner failed"
        exit 1
    fi
done

echo "flow: done"
