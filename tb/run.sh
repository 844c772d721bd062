#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"
status=0

rtl=(rtl/*.sv)

iverilog -g2012 -Wall -o "$out/filter.vvp" -s tb_pll_ctrl tb/tb_pll_ctrl.sv benches/cosim/pll_behav.sv "${rtl[@]}" || exit 1
iverilog -g2012 -Wall -o "$out/reset.vvp" -s tb_reset tb/tb_reset.sv "${rtl[@]}" || exit 1
iverilog -g2012 -Wall -o "$out/trim.vvp" -s tb_duty_trim tb/tb_duty_trim.sv "${rtl[@]}" || exit 1

# The top must lint clean for the C++ model and read with the flow's stock front end.
verilator --lint-only -Wall --top-module pll_ctrl "${rtl[@]}" > "$out/lint.log" 2>&1
lint_exit=$?
lint_errors=$(grep -c '^%' "$out/lint.log")
[ "$lint_exit" != 0 ] && [ "$lint_errors" = 0 ] && lint_errors=1
echo "lint_errors = $lint_errors"
synth_errors=0
yosys -q -l "$out/synth.log" -p "read_verilog -sv ${rtl[*]}; synth -top pll_ctrl" > /dev/null 2>&1 || synth_errors=1
echo "synth_errors = $synth_errors"

vvp -n "$out/filter.vvp" | tee "$out/filter.log" || status=1
vvp -n "$out/reset.vvp" | tee "$out/reset.log" || status=1
vvp -n "$out/trim.vvp" | tee "$out/trim.log" || status=1

# A missing figure fails like a failed check.
grep -qx 'filter_failures = 0' "$out/filter.log" || status=1
grep -q '^filter_cases = [1-9]' "$out/filter.log" || status=1
grep -qx 'reset_code_errors = 0' "$out/reset.log" || status=1
grep -qx 'reset_unknowns = 0' "$out/reset.log" || status=1
grep -qx 'reset_serial_errors = 0' "$out/reset.log" || status=1
grep -qx 'trim_failures = 0' "$out/trim.log" || status=1
grep -q '^trim_cases = [1-9]' "$out/trim.log" || status=1
[ "$lint_errors" = 0 ] && [ "$synth_errors" = 0 ] || status=1

# LOGIC BENCH AROUND THE MODEL
# Its cases judge the loop, so only a build or run that cannot finish fails here.
logic=build/logic
if ! { cmake -S tb/logic -B "$logic" -DCMAKE_BUILD_TYPE=Release && cmake --build "$logic" -j1; } > "$out/logic_build.log" 2>&1; then
  echo "logic bench: build failed, see $out/logic_build.log" >&2
  exit 1
fi
"$logic/test_judge" > "$out/logic_judge.log" || { cat "$out/logic_judge.log"; exit 1; }
"$logic/logic-bench" tests/cases/logic > "$out/logic.log" || { cat "$out/logic.log"; exit 1; }
cat "$out/logic.log"
for figure in failures cases cal_fail_raised; do
  grep -q "^$figure = [0-9]" "$out/logic.log" || { echo "logic bench: no $figure line" >&2; exit 1; }
done
exit $status
