#!/usr/bin/env bash
# Icarus run of one sequencer testbench: seq_sim.sh TESTBENCH.sv FIGURE
set -euo pipefail

bench=$1
figure=$2
top=$(basename "$bench" .sv)
out=${SIGNOFF_DIR:-build/seq_sim/$top}
mkdir -p "$out"

: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Kit cells
# FUNCTIONAL selects the models without power pins and specify blocks.
# UNIT_DELAY is only read by the kit's flops, none of which is used here, and
# is defined to keep the compile log free of warnings.
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$out/$top.vvp" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" rtl/vco_seq.sv "$bench" \
        >"$out/compile.log" 2>&1; then
    echo "seq_sim: $bench does not compile, see $out/compile.log" >&2
    head -n 20 "$out/compile.log" >&2
    exit 1
fi

if ! timeout 600 vvp -n "$out/$top.vvp" >"$out/run.log" 2>&1; then
    echo "seq_sim: $top stopped, see $out/run.log" >&2
    tail -n 20 "$out/run.log" >&2
    exit 1
fi

grep '^FAIL' "$out/run.log" >&2 || true

# A run that ends without its figure, or prints it twice, has no result.
if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/run.log")" != 1 ]; then
    echo "seq_sim: no single '$figure = N' line in $out/run.log" >&2
    tail -n 20 "$out/run.log" >&2
    exit 1
fi
grep -E '^[a-z_]+ = -?[0-9]+$' "$out/run.log"
