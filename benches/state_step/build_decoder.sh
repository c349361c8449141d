#!/bin/sh
set -e
root=$1
rm -f decoder_cosim.vvp decoder_built.raw
iverilog -g2012 -s decoder_cosim -I "$root/rtl" -o decoder_cosim.vvp \
  "$root/benches/state_step/decoder_cosim.sv" "$root/rtl/decoder.sv"

# ngspice's shell command returns no exit status, so the deck loads this one-point
# raw file and stops when it is missing.
printf 'Title: decoder build\nDate: %s\nPlotname: decoder build\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tdecoder_built\tnotype\nValues:\n0\t1\n' \
  "$(date)" > decoder_built.raw
