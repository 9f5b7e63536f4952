#!/bin/sh
# reset test of the logic in Icarus
set -e
work="${SIGNOFF_DIR:-build/logic/reset}"
mkdir -p "$work"
echo "reset: compiling"
iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" rtl/*.sv tests/rtl/reset_tb.sv
echo "reset: running"
vvp -n "$work/reset_tb.vvp"
