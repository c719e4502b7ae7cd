#!/bin/bash
# majpdac_seq through the stock OpenROAD flow, then slack at slow and fast and routing violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/majpdac_seq/base
reports=$work/reports/ihp-sg13g2/majpdac_seq/base
export MAJPDAC_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        finish > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    echo "seq_flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# slack, one corner a session
setup=""
hold=""
for corner in slow fast; do
    output=$(STA_CORNER=$corner RESULTS_DIR=$results \
        openroad -exit -no_init "$root/flow/seq_sta.tcl" 2>&1) || {
        echo "$output" >&2
        exit 1
    }
    corner_setup=$(sed -n 's/^setup //p' <<< "$output")
    corner_hold=$(sed -n 's/^hold //p' <<< "$output")
    if [[ -z $corner_setup || -z $corner_hold ]]; then
        echo "$output" >&2
        echo "seq_flow: no slack at $corner" >&2
        exit 1
    fi
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns"
    setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
    hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
done

# The detailed router leaves its report empty when it ends clean.
drc=$reports/5_route_drc.rpt
if [[ ! -f $drc ]]; then
    echo "seq_flow: no routing report $drc" >&2
    exit 1
fi
violations=$(grep -c "violation type" "$drc" || true)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
