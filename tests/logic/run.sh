#!/bin/bash
# Sequencer tests in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

mkdir -p build/logic

# Compile and run the reset test
echo "logic: compiling the reset test"
iverilog -g2012 -o build/logic/reset_tb.vvp -s reset_tb rtl/pvtmon_seq.sv tests/logic/reset_tb.sv
echo "logic: running the reset test"
vvp -n build/logic/reset_tb.vvp | tee build/logic/reset_tb.log
grep -q "^reset_unknowns = " build/logic/reset_tb.log

# Compile and run the bench against the channel model
echo "logic: compiling the sequencer bench"
iverilog -g2012 -o build/logic/seq_tb.vvp -s seq_tb \
    rtl/pvtmon_seq.sv tests/logic/channel_model.sv tests/logic/seq_tb.sv
echo "logic: running the sequencer bench"
vvp -n build/logic/seq_tb.vvp | tee build/logic/seq_tb.log

# Fail on a missing figure, since a bench that stopped early prints none
for figure in failures reset_unknowns; do
    if ! grep -q "^$figure = [0-9]" build/logic/seq_tb.log; then
        echo "logic: the sequencer bench printed no $figure" >&2
        exit 1
    fi
done
