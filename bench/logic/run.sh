#!/usr/bin/env bash
# The reset test also runs on the Yosys netlist, where unknowns propagate through gates and not
# through RTL branches that may hide them.
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

# compile
yosys -q -l "$work/yosys.log" \
  -p "read_slang rtl/daric_ctrl.sv; synth -top daric_ctrl; write_verilog -noattr $work/daric_ctrl_netlist.v"
iverilog -g2012 -o "$work/ctrl_bench.vvp" bench/logic/ctrl_bench.sv rtl/daric_ctrl.sv model/daric_model.sv
iverilog -g2012 -o "$work/reset_rtl.vvp" bench/logic/reset_test.sv rtl/daric_ctrl.sv
iverilog -g2012 -o "$work/reset_netlist.vvp" bench/logic/reset_test.sv "$work/daric_ctrl_netlist.v"

# run
for name in ctrl_bench reset_rtl reset_netlist; do
  vvp -n "$work/$name.vvp" > "$work/$name.log"
done

# figures
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$work/$2.log")
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "error: no single '$1' line in $2.log" >&2
    exit 1
  fi
  echo "$value"
}

grep -v "^failures = " "$work/ctrl_bench.log" || true
failures=$(figure failures ctrl_bench)
unknown_rtl=$(figure unknown_outputs reset_rtl)
unknown_netlist=$(figure unknown_outputs reset_netlist)
grep '^unknown:' "$work/reset_rtl.log" | sed 's/^/rtl /' || true
grep '^unknown:' "$work/reset_netlist.log" | sed 's/^/netlist /' || true
echo "failures = $failures"
echo "unknown_outputs = $((unknown_rtl + unknown_netlist))"
