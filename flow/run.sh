#!/usr/bin/env bash
# howler_ctrl through the stock OpenROAD flow, then its routing and timing figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
cores=${NUM_CORES:-$(nproc)}

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

# flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" \
        > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# timing at each corner on the routed design
for corner in slow fast; do
    if ! HOWLER_ROOT="$root" HOWLER_CORNER="$corner" \
            openroad -exit -no_init "$root/flow/corner_slack.tcl" > "slack_$corner.log" 2>&1; then
        tail -n 20 "slack_$corner.log" >&2
        echo "timing at $corner failed, see $work/slack_$corner.log" >&2
        exit 1
    fi
done

# figures
python3 "$root/flow/flow_reports.py" "$work"
