#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/cosim
mkdir -p "$out"

rtl=(rtl/*.sv)

iverilog -g2012 -o "$out/pll_ctrl.vvp" -s ctrl_cosim benches/cosim/ctrl_cosim.sv "${rtl[@]}"
iverilog -g2012 -o "$out/trim.vvp" -s trim_cosim benches/cosim/trim_cosim.sv "${rtl[@]}"
iverilog -g2012 -o "$out/settle.vvp" -s settle_cosim \
    benches/cosim/settle_cosim.sv benches/cosim/ctrl_cosim.sv benches/cosim/pll_behav.sv "${rtl[@]}"

python3 benches/cosim/cosim_gen.py includes --dir "$out"
echo "cosim: $out/ctrl.inc $out/settle.inc $out/trim.inc"
