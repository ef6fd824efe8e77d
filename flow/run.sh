#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on ihp-sg13g2, then its route and timing figures
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

work=$PWD/build/flow
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")
logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
results=$work/results/ihp-sg13g2/sequencer/base

rm -rf "$work"
mkdir -p "$work"

# synthesis to the final report
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# KLayout DRC of the final GDS
# The platform's deck runs on one thread and without its density rules, which hold for a whole
# die with its fill, not for a block inside the macro. With them, each density and fill rule
# flags the block's outline once (15 in all).
deck=$("${orfs[@]}" print-KLAYOUT_DRC_FILE | sed -n 's/^KLAYOUT_DRC_FILE: //p')
if [ ! -f "$deck" ]; then
    echo "error: no KLayout DRC deck from the flow ('$deck')" >&2
    exit 1
fi
if ! "${KLAYOUT_CMD:-klayout}" -b -r "$deck" -rd in_gds="$results/6_final.gds" \
        -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false -rd threads=1 \
        > "$logs/6_drc.log" 2>&1; then
    tail -n 20 "$logs/6_drc.log" >&2
    echo "error: KLayout DRC failed, see $logs/6_drc.log" >&2
    exit 1
fi

python3 flow/figures.py "$work"
