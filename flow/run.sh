#!/bin/sh
# Runs sar_logic through ORFS and times the routed design at the slow and fast corners.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "$tool is not installed" >&2; exit 1; }
done
work=$root/build/flow
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
rules=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
results=$work/results/ihp-sg13g2/sar_logic/base

# fresh run, so that no report outlives its design
rm -rf "$work"
mkdir -p "$work/sta" "$work/home"

# KLayout and Yosys keep state in HOME, which CI leaves empty, so they get one inside the build.
export HOME="$work/home"
start=$(date +%s)

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "ORFS failed, see $work/flow.log" >&2
    exit 1
}
routed=$(date +%s)

# one corner at a time, slow with R and C 11% high and fast with them 11% low
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib; factor=1.11 ;;
        fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib; factor=0.89 ;;
    esac
    STA_CORNER=$corner STA_LIBERTY=$lib STA_ODB=$results/6_final.odb STA_SDC=$root/flow/sar_logic.sdc \
    STA_RCX_RULES=$rules STA_RC_FACTOR=$factor STA_SPEF=$work/sta/$corner.spef \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta/$corner.rpt" 2>&1 || {
        tail -n 20 "$work/sta/$corner.rpt"
        echo "timing at $corner failed" >&2
        exit 1
    }
done
end=$(date +%s)

echo "flow_seconds = $((routed - start))"
echo "timing_seconds = $((end - routed))"

# keep the reports beside signoff's run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$work/sta/slow.rpt" "$work/sta/fast.rpt" "$work/logs/ihp-sg13g2/sar_logic/base/5_2_route.log" "$SIGNOFF_DIR/"
fi

cd "$root"
exec python3 measure/logic_flow.py --route-log "$work/logs/ihp-sg13g2/sar_logic/base/5_2_route.log" \
    "$work/sta/slow.rpt" "$work/sta/fast.rpt"
