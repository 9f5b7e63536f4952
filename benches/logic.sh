#!/bin/sh
# logic check of the RTL against the model in Icarus
set -e
work="${SIGNOFF_DIR:-build/logic/check}"
mkdir -p "$work"
echo "logic: compiling"
iverilog -g2012 -s ft_logic_check -o "$work/ft_logic_check.vvp" rtl/*.sv model/ft_model.sv tests/rtl/ft_logic_check.sv
echo "logic: running"
vvp -n "$work/ft_logic_check.vvp" +model_params=tests/cases/model_typical.params
