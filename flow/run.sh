#!/usr/bin/env bash
# Seacap sequencer flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}/orfs")
platform=ihp-sg13g2
results=$work/results/$platform/seacap_seq/base
logs=$work/logs/$platform/seacap_seq/base
reports=$work/reports/$platform/seacap_seq/base

run_flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Run the stock flow from synthesis to the final report
echo "flow: running the stock flow for seacap_seq in $work"
rm -rf "$work"
mkdir -p "$work"
if ! run_flow > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done, $(grep -c '^/' "$work/flow.log" || true) steps logged"

# Write the transistor netlist
echo "flow: writing 6_final.cdl"
if ! run_flow "$results/6_final.cdl" > "$work/cdl.log" 2>&1; then
    tail -n 20 "$work/cdl.log" >&2
    echo "flow: write_cdl failed, see $work/cdl.log" >&2
    exit 1
fi

# Check the final GDS with the platform's KLayout deck, as its drc target does
# Run the deck with its global density rules switched off, because they hold over a whole chip after
# its fill, and the 566 um2 block alone meets none of them (15 markers, each a global density rule).
echo "flow: running the platform's DRC deck on 6_final.gds, without its global density rules"
mkdir -p "$reports"
if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false \
        -r "$FLOW_HOME/platforms/$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
    tail -n 20 "$work/drc.log" >&2
    echo "flow: DRC failed, see $work/drc.log" >&2
    exit 1
fi

# Time the final layout at both corners
echo "flow: timing the final layout at the slow and fast corners"
export RESULTS_DIR=$results
export SLOW_LIB=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
if ! openroad -exit -no_init flow/timing.tcl > "$work/timing.log" 2>&1; then
    tail -n 20 "$work/timing.log" >&2
    echo "flow: timing failed, see $work/timing.log" >&2
    exit 1
fi

# Print the figures
python3 -m seacap.flow --route "$logs/5_2_route.json" --timing "$work/timing.log" --drc "$reports/6_drc.lyrdb"
