#!/bin/sh
# Netlist fix-ups after xschem.
cell=$1
netlist=$2

# Top-level parameters: xschem writes none on the top subcircuit line, so a cell
# that takes parameters lists its defaults on a line "*params ..." in its S block.
params=$(sed -n 's/^\*params //p' "$netlist" | head -n 1)
if [ -n "$params" ]; then
    sed -i "s/^\.subckt $cell .*/& $params/" "$netlist"
fi

