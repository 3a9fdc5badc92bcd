#!/bin/sh
set -eu

fail() {
  echo "seq: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in rtl/sequencer.sv model/essfir_model.sv model/values.svh tb/seq_tb.sv \
  tb/seq_reset_tb.sv build/sequencer/sequencer.v "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$file" ] || fail "missing $file"
done
for tool in verilator iverilog vvp; do
  command -v $tool > /dev/null || fail "$tool not found"
done
mkdir -p "$SIGNOFF_DIR"

# rtl bench around the model
verilator --binary --timing --no-sched-zero-delay -j 1 -O2 --timescale 1ns/1ps \
  --top-module seq_tb -Imodel rtl/sequencer.sv model/essfir_model.sv tb/seq_tb.sv \
  -Mdir "$SIGNOFF_DIR/seq_tb" -o seq_tb > "$SIGNOFF_DIR/seq_tb_build.log" 2>&1 \
  || { tail -20 "$SIGNOFF_DIR/seq_tb_build.log" >&2; fail "verilator build failed"; }
"$SIGNOFF_DIR/seq_tb/seq_tb" > "$SIGNOFF_DIR/seq_tb.log" 2>&1 \
  || { tail -20 "$SIGNOFF_DIR/seq_tb.log" >&2; fail "seq_tb did not run to its end"; }

# gate netlist with the kit's cell models, from an unknown state
iverilog -g2012 -o "$SIGNOFF_DIR/seq_reset_tb.vvp" tb/seq_reset_tb.sv build/sequencer/sequencer.v \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$SIGNOFF_DIR/seq_reset_tb_build.log" 2>&1 \
  || { grep -v "ifnone with an edge" "$SIGNOFF_DIR/seq_reset_tb_build.log" | tail -20 >&2;
       fail "iverilog build failed"; }
vvp -n "$SIGNOFF_DIR/seq_reset_tb.vvp" > "$SIGNOFF_DIR/seq_reset_tb.log" 2>&1 \
  || { tail -20 "$SIGNOFF_DIR/seq_reset_tb.log" >&2; fail "seq_reset_tb did not run to its end"; }

total=0
for log in "$SIGNOFF_DIR/seq_tb.log" "$SIGNOFF_DIR/seq_reset_tb.log"; do
  count=$(grep -c "^failures = [0-9][0-9]*\$" "$log" || true)
  [ "$count" -eq 1 ] || fail "$log holds $count failure counts, expected one"
  grep "^FAIL " "$log" || true
  grep "settled within" "$log" || true
  failed=$(sed -n "s/^failures = \([0-9][0-9]*\)\$/\1/p" "$log")
  total=$((total + failed))
done
echo "failures = $total"
