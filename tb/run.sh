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
iverilog -g2012 -Wall -o "$out/step.vvp" -s tb_stage_step tb/tb_stage_step.sv "${rtl[@]}" || exit 1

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
vvp -n "$out/step.vvp" | tee "$out/step.log" || status=1

# A missing figure fails the bench; the figures themselves are judged by signoff.
for pair in filter:filter_failures filter:filter_cases reset:reset_code_errors reset:reset_unknowns \
            reset:reset_serial_errors trim:trim_failures trim:trim_cases step:step_failures step:step_cases; do
  grep -q "^${pair#*:} = [0-9]" "$out/${pair%%:*}.log" || { echo "logic: no ${pair#*:} line" >&2; status=1; }
done

# LOGIC BENCH AROUND THE MODEL
# Its cases judge the loop, so only a build or run that cannot finish fails here.
logic=build/logic
# A copied build folder keeps the cache of the tree it was made in, which CMake refuses.
if [ -f "$logic/CMakeCache.txt" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$PWD/tb/logic" "$logic/CMakeCache.txt"; then
  rm -rf "$logic"
fi
if ! { cmake -S tb/logic -B "$logic" -DCMAKE_BUILD_TYPE=Release && cmake --build "$logic" -j1; } > "$out/logic_build.log" 2>&1; then
  echo "logic bench: build failed, see $out/logic_build.log" >&2
  exit 1
fi
"$logic/test_judge" > "$out/logic_judge.log" || { cat "$out/logic_judge.log"; exit 1; }
# The tables must come from today's dco netlist, hashed without its comments and blank lines as
# tb/logic/dco_tables.py does. An empty hash fails every table.
dco_hash=$(sed -e 's/;.*$//' -e 's/[[:space:]]*$//' circuits/dco.sp | grep -v -e '^[[:space:]]*\*' -e '^[[:space:]]*$' \
           | sha256sum | cut -d ' ' -f 1)
"$logic/logic-bench" tests/cases/logic "$dco_hash" > "$out/logic.log" || { cat "$out/logic.log"; exit 1; }
cat "$out/logic.log"
for figure in failures cases cal_fail_raised plant_hash_mismatches; do
  grep -q "^$figure = [0-9]" "$out/logic.log" || { echo "logic bench: no $figure line" >&2; exit 1; }
done

# CPU of the shell and its children
times > "$out/times.txt"
awk '{ for (i = 1; i <= NF; i++) { split($i, t, /[ms]/); cpu += 60 * t[1] + t[2] } }
     END { printf "cpu_s = %.1f\n", cpu }' "$out/times.txt"
exit $status
