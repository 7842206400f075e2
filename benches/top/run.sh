#!/bin/bash
# top bench: the whole IP calibrating with cal_fsm in d_cosim, then S-parameters
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder not set}
header=${SIGNOFF_HEADER:?}
cells=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
: "${PDK_ROOT:?PDK_ROOT not set}"
for tool in ngspice iverilog vvp yosys sta; do
    command -v $tool > /dev/null || { echo "error: $tool is missing" >&2; exit 1; }
done

# The calibration tone is specified at 2.45 GHz within 5 MHz. TOP_TONE_HZ moves it
# for the run at the tolerance limit, made outside CI.
tone=${TOP_TONE_HZ:-2.45e9}

python=python3
if [ -z "${VIRTUAL_ENV:-}" ] && [ -x "$root/.venv/bin/python3" ]; then
    python=$root/.venv/bin/python3
fi

check_log() {
    if grep -E -i -q '^error|simulation\(s\) aborted|timestep too small|no such vector|failed!' "$1"; then
        grep -E -i '^error|simulation\(s\) aborted|timestep too small|no such vector|failed!' "$1" >&2
        echo "ngspice reported a failure, see $1" >&2
        exit 1
    fi
}

# logic build
# Every sample of a corner runs this at once, so the synthesis holds a lock and
# replaces its output only when it is complete. The co-simulation image of
# cal_fsm and the bench's sequencer goes into the run folder, under a bare name.
source benches/top/cosim.sh
mkdir -p build/logic
(
    flock 9
    if [ ! -s build/logic/cal_fsm_synth.v ] || [ rtl/cal_fsm.sv -nt build/logic/cal_fsm_synth.v ] \
        || [ synth/cal_fsm.ys -nt build/logic/cal_fsm_synth.v ]; then
        TMPDIR=/tmp yosys -q -l "$run/yosys.log" -c synth/cal_fsm.ys > /dev/null
    fi
) 9> build/logic/.lock
iverilog -g2012 -o "$run/top_bench.vvp" rtl/cal_fsm.sv benches/top/top_bench.sv
fsm_model=$(cosim_model fsm top_bench.vvp)

# shared analog part
# Both runs must see the same mismatch draw, so the IP is instantiated first and
# identically in both decks.
analog="
.include $header
.include $cells
.include $root/ip/tx_ring.spice
.include $root/ip/rx_branch.spice
.include $root/ip/cal_sense.spice
.include $root/ip/arbringswitch.spice

xip ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 arbringswitch
vdd vdd 0 {vdd}
"
probe="@m.xip.xdrv.xmn1.msky130_fd_pr__nfet_01v8[vth]"

# run one, calibration and both routes
# With the bridges and d_cosim in the deck ngspice cuts trtol to 1, which holds
# the step far under its maximum. xtrtol=7 gives it back, and the step then sits
# at its maximum over nearly the whole run.
# A trapezoidal step h makes every linear part of the circuit answer a sampled
# tone at f as it would answer (2/h) tan(pi f h) in continuous time, 1.1 percent
# high at 24 ps. So the source runs at the frequency that the step maps onto the
# tone, and the ring is seen at the tone itself. At 24 and 12 ps every firing and
# the code were the same as at 48 ps, and route_db moved by under 0.002 dB
# (doc/step-convergence.md). TOP_STEP sets another step.
step=${TOP_STEP:-48e-12}
source_hz=$(awk -v f="$tone" -v h="$step" 'BEGIN { x = atan2(0, -1) * f * h; printf "%.9e", atan2(x, 1) / (x / f) }')
half_vdd=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
# The longest silent calibration (94 cycles, an even run over every code) ends near 9.7 us
# and its routes 300 ns later. A record cut short fails in arbmeas/top.py.
stop_bound=10500n

cat > "$run/calibrate.sp" <<EOF
* arbringswitch calibrating with cal_fsm, then both routes
$analog
* At the project's reltol of 1e-4 the carrier holds the step far below its maximum,
* so we loosen it here. The S-parameter run is linear and keeps the project's setting.
.option reltol=1e-3 xtrtol=7 klu

* rf ports
* The tone drives tx until tone_at_ant rises, then drives ant.
btone txs 0 v = 0.632*sin(2*pi*$source_hz*time)*(1 - v(at_ant))
rtx txs tx 50
bant ants 0 v = 0.632*sin(2*pi*$source_hz*time)*v(at_ant)
rant ants ant 50
rrx rx 0 50

* bench logic, 150 ps edges through 500 ohm
vclk clk_drive 0 pulse(0 {vdd} 20n 150p 150p 49.85n 100n)
rclk clk_drive clk 500
cclk clk 0 2f
vrst rst_drive 0 pwl(0 0 1n 0 1.15n {vdd} 4n {vdd} 4.15n 0 8n 0 8.15n {vdd})
rrst rst_drive rst_n 500
crst rst_n 0 2f
vstart start_drive 0 pwl(0 0 10n 0 10.15n {vdd} 310n {vdd} 310.15n 0)
rstart start_drive cal_start 500
cstart cal_start 0 2f
ren o_tx_drive tx_en 500
ccmp cmp_out 0 2f

* cal_fsm and the sequencer
* The reset pulse starts high because d_cosim's inputs start low without an
* event, which would leave the flip-flops unknown.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=120p t_fall=120p
.model to_bench dac_bridge out_low=0 out_high=1 t_rise=120p t_fall=120p
$fsm_model
ain [clk rst_n cal_start tx_en cmp_out] [d_clk d_rst_n d_start d_tx_en d_cmp] to_logic
afsm [d_clk d_rst_n d_start d_tx_en d_cmp]
+ [d_trim2 d_trim1 d_trim0 d_bias d_cmp_clk d_chk d_live d_done d_err d_tx_drive d_at_ant d_end] fsm
aout [d_trim2 d_trim1 d_trim0 d_bias d_cmp_clk d_chk d_live d_done d_err d_tx_drive d_end]
+ [o_trim2 o_trim1 o_trim0 o_bias o_cmp_clk o_chk o_live o_done o_err o_tx_drive record_end] from_logic
atone [d_at_ant] [at_ant] to_bench

* cell outputs, about 2 kohm for a _1 flip-flop
rtrim2 o_trim2 trim2 2k
rtrim1 o_trim1 trim1 2k
rtrim0 o_trim0 trim0 2k
rbias o_bias bias_en 2k
rcmpclk o_cmp_clk cmp_clk 2k
rchk o_chk tone_chk 2k
rlive o_live az_live 2k
rdone o_done cal_done 2k
rerr o_err cal_err 2k
cdone cal_done 0 5f
cerr cal_err 0 5f

.control
set num_threads=1
save v(trim0) v(trim1) v(trim2) v(bias_en) v(cmp_clk) v(tone_chk) v(az_live) v(cmp_out)
save v(cal_done) v(cal_err) v(tx_en) v(clk) v(rst_n) v(cal_start) v(ant) v(rx) v(txs) v(ants) i(vdd) $probe
* the latch inputs give each decision's margin, and the stop condition reads a saved node only
save v(xip.xsense.xcmp.s2p) v(xip.xsense.xcmp.s2n) v(record_end)
stop when v(record_end) > $half_vdd
tran 1n $stop_bound 0 $step
let vth_probe = $probe
let last_point = length(vth_probe) - 1
let vth_end = vth_probe[\$&last_point]
echo "\$&vth_end" > vth_calibrate.txt

* every step with its start, since the source's frequency rests on the step size
let penult_point = last_point - 1
let step_start = time[0,\$&penult_point]
let step_size = time[1,\$&last_point] - time[0,\$&penult_point]

* rf windows, the last 260 ns
let t_end = time[\$&last_point]
let rf_start = t_end - 260n
let first = floor(length(time)*mean(time lt rf_start) + 0.5)
let t_rf = time[\$&first,\$&last_point]
let ant_rf = v(ant)[\$&first,\$&last_point]
let rx_rf = v(rx)[\$&first,\$&last_point]
let txs_rf = v(txs)[\$&first,\$&last_point]
let ants_rf = v(ants)[\$&first,\$&last_point]
let charge = integ(i(vdd))

set wr_singlescale
set wr_vecnames
linearize v(trim0) v(trim1) v(trim2) v(bias_en) v(cmp_clk) v(tone_chk) v(az_live) v(cmp_out) v(cal_done) v(cal_err) v(tx_en) v(clk) v(rst_n) v(cal_start) v(xip.xsense.xcmp.s2p) v(xip.xsense.xcmp.s2n) charge
wrdata logic.txt v(trim0) v(trim1) v(trim2) v(bias_en) v(cmp_clk) v(tone_chk) v(az_live) v(cmp_out) v(cal_done) v(cal_err) v(tx_en) v(clk) v(rst_n) v(cal_start) v(xip.xsense.xcmp.s2p) v(xip.xsense.xcmp.s2n) charge
setplot new
let time = tran1.t_rf
let ant = tran1.ant_rf
let rx = tran1.rx_rf
let txs = tran1.txs_rf
let ants = tran1.ants_rf
setscale time
wrdata rf.txt ant rx txs ants
setplot new
let time = tran1.step_start
let size = tran1.step_size
setscale time
wrdata steps.txt size
.endc
.end
EOF

cd "$run"
rm -f logic.txt rf.txt steps.txt vth_calibrate.txt chosen_code.txt sparam_code*.txt vth_sparam.txt
rm -f stimulus.txt window.txt power.vvp calibration.vcd power.log power_tb.log replay.log
ngspice -b calibrate.sp > calibrate.log 2>&1 || { echo "ngspice failed on calibrate.sp" >&2; exit 1; }
check_log calibrate.log
cosim_check calibrate.log
cd "$root"

# logic power
# The synthesized netlist replays the inputs that the transient gave cal_fsm, and
# report_power reads the activity of the calibration window at the tt Liberty.
# OpenSTA takes the VCD's own span as the period, so the dump covers the window alone.
cells_verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
"$python" -m arbmeas.top stimulus "$run" --vdd "$vdd"
read -r window_start window_stop < "$run/window.txt"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$run/power.vvp" "$cells_verilog/primitives.v" \
    "$cells_verilog/sky130_fd_sc_hd.v" build/logic/cal_fsm_synth.v benches/top/power_tb.sv
vvp -n "$run/power.vvp" +stimulus="$run/stimulus.txt" +vcd="$run/calibration.vcd" \
    +start="$window_start" +stop="$window_stop" > "$run/power_tb.log"
vvp -n "$run/power.vvp" +stimulus="$run/stimulus.txt" \
    +start="$window_start" +stop="$window_stop" > "$run/replay.log"
POWER_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
POWER_NETLIST=build/logic/cal_fsm_synth.v POWER_SDC=flow/constraint.sdc POWER_VCD="$run/calibration.vcd" \
    sta -no_init -no_splash -exit benches/top/power.tcl > "$run/power.log" 2>&1 \
    || { cat "$run/power.log" >&2; echo "sta failed on benches/top/power.tcl" >&2; exit 1; }
cat "$run/power.log"
"$python" -m arbmeas.top calibration "$run" --vdd "$vdd" --power "$run/power.log" \
    --replay "$run/replay.log" --tone "$source_hz" --step "$step"
code=$(cat "$run/chosen_code.txt")

# run two, S-parameters in receive mode at every code
cat > "$run/sparam.sp" <<EOF
* arbringswitch receive-mode S-parameters at every trim code
$analog
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50

vtxen en_drive 0 0
ren en_drive tx_en 500
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 2k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 2k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 2k
rbias bias_en 0 2k
rcmpclk cmp_clk 0 2k
rchk tone_chk 0 2k
rlive az_live 0 2k
ccmp cmp_out 0 2f

.control
set num_threads=1
* no save line, since ngspice drops the S vectors of an sp run when nodes are filtered
set wr_singlescale
set wr_vecnames
op
let vth_op = $probe
echo "\$&vth_op" > vth_sparam.txt
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $vdd*(\$code - 2*floor(\$code/2))
  let bit1 = $vdd*(floor(\$code/2) - 2*floor(\$code/4))
  let bit2 = $vdd*floor(\$code/4)
  alter vtrim0 dc = \$&bit0
  alter vtrim1 dc = \$&bit1
  alter vtrim2 dc = \$&bit2
  sp lin 21 2.4G 2.5G
  wrdata sparam_code{\$code}.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
end
.endc
.end
EOF

cd "$run"
ngspice -b sparam.sp > sparam.log 2>&1 || { echo "ngspice failed on sparam.sp" >&2; exit 1; }
check_log sparam.log
cd "$root"
"$python" -m arbmeas.top sparams "$run" --code "$code"
