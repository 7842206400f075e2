#!/bin/bash
# Build and run the directed cal_fsm test in Icarus.
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/logic
iverilog -g2012 -Wall -o build/logic/tb_cal_fsm.vvp rtl/cal_fsm.sv tests/logic/tb_cal_fsm.sv
vvp -n build/logic/tb_cal_fsm.vvp
