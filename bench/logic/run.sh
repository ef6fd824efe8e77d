#!/usr/bin/env bash
# Sequencer logic bench and reset test in Icarus, on the synthesised netlist
set -euo pipefail

bench=bench/logic
verilog=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR
    mkdir -p "$out"
else
    mkdir -p build
    out=$(mktemp -d build/logic.XXXXXX)
fi

# gate-level netlist, from the same JSON that the transistor netlist is written from
make --no-print-directory rtl >&2
yosys -q -p "read_json build/rtl/sequencer.json; write_verilog -noattr -noexpr $out/sequencer.v" >&2

run() {
    local top=$1
    shift
    iverilog -g2012 -gspecify -o "$out/$top.vvp" -s "$top" \
        "$bench/cells.v" "$verilog/sg13g2_udp.v" "$out/sequencer.v" "$@" >&2
    vvp -n "$out/$top.vvp" > "$out/$top.log"
}

run sequencer_tb "$bench/sequence_model.sv" "$bench/sequencer_tb.sv"
run reset_tb "$bench/reset_tb.sv"

# the two figures, each from the last line of its own log
figure() {
    local line
    line=$(grep -E "^$1 = [0-9]+$" "$out/$2.log" | tail -n 1) || true
    if [ -z "$line" ]; then
        echo "error: $2 printed no $1, see $out/$2.log" >&2
        exit 1
    fi
    echo "$line"
}

failures=$(figure failures sequencer_tb)
unknowns=$(figure reset_unknown_outputs reset_tb)
if [ "${failures#failures = }" != 0 ]; then
    grep -E "^[0-9.]+ ns: " "$out/sequencer_tb.log" | head -n 20 >&2 || true
fi
echo "$failures"
echo "$unknowns"
