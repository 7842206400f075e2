#!/bin/bash
# logic bench: the calibration bench on the RTL, the reset test on the RTL and the gate netlist
set -euo pipefail
run=${SIGNOFF_DIR:?run folder not set}
: "${PDK_ROOT:?PDK_ROOT not set}"
for tool in iverilog vvp yosys; do
    command -v $tool > /dev/null || { echo "error: $tool is missing" >&2; exit 1; }
done

python=python3
if [ -z "${VIRTUAL_ENV:-}" ] && [ -x "$PWD/.venv/bin/python3" ]; then
    python=$PWD/.venv/bin/python3
fi

# synthesized netlist, under the top bench's build lock
mkdir -p build/logic
(
    flock 9
    if [ ! -s build/logic/cal_fsm_synth.v ] || [ rtl/cal_fsm.sv -nt build/logic/cal_fsm_synth.v ] \
        || [ synth/cal_fsm.ys -nt build/logic/cal_fsm_synth.v ]; then
        TMPDIR=/tmp yosys -q -l "$run/yosys.log" -c synth/cal_fsm.ys > /dev/null
    fi
) 9> build/logic/.lock
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# calibration bench
iverilog -g2012 -Wall -o "$run/calibration.vvp" rtl/cal_fsm.sv benches/logic/tb_calibration.sv
vvp -n "$run/calibration.vvp" +ring_table=benches/logic/ring_table.txt \
    +noise_table=benches/logic/noise_table.txt > "$run/calibration.log" 2>&1 \
    || { tail -5 "$run/calibration.log" >&2; echo "error: the calibration bench did not finish" >&2; exit 1; }
grep -E -A1 '^FAIL' "$run/calibration.log" | head -40 || true

# reset test
# The gate netlist runs on the cells' functional models with a unit delay, which
# Icarus reads, so that flip-flops do not race.
iverilog -g2012 -Wall -o "$run/reset_rtl.vvp" rtl/cal_fsm.sv benches/logic/tb_reset.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$run/reset_gate.vvp" "$cells/primitives.v" \
    "$cells/sky130_fd_sc_hd.v" build/logic/cal_fsm_synth.v benches/logic/tb_reset.sv
for netlist in rtl gate; do
    vvp -n "$run/reset_$netlist.vvp" > "$run/reset_$netlist.log" 2>&1 \
        || { tail -5 "$run/reset_$netlist.log" >&2; echo "error: the reset test on $netlist did not finish" >&2; exit 1; }
    grep -E '^(UNKNOWN|WRONG)' "$run/reset_$netlist.log" | head -20 || true
done

"$python" -m arbmeas.logic --calibration "$run/calibration.log" \
    --reset "RTL=$run/reset_rtl.log" --reset "gate netlist=$run/reset_gate.log"
