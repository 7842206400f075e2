#!/bin/bash
# model records: compression to P1dB, isolation across the band, and calibration against tone level and frequency
set -euo pipefail
source benches/model/common.sh

rm -rf "$run"/core_*.txt "$run"/rec_*_code*.txt "$run"/compression_*.txt "$run"/threshold_* "$run"/check_* "$run/model_params.spice" "$run/records.json"
core_deck
simulate core
"$python" -m arbmeas.model characterize "$run" --vdd "$vdd"

# S-parameters of both views from 2.3 to 2.6 GHz in 2.5 MHz steps
ring_deck rec_core arbringswitch "$core_top" "" "sp lin 121 2.3G 2.6G"
ring_deck rec_model arbringswitch_model "$model_top" "pre_osdi $osdi" "sp lin 121 2.3G 2.6G"
simulate rec_core
simulate rec_model

# compression at 2.45 GHz, transmit mode at the reset code
# Levels are available power of the 50-ohm PA source. The model is stepped past its P1dB.
# The transistors take about 12 s a level here, so they run at enough levels to give their
# own curve, up to 48 dBm, where a probe at tt still showed under 0.4 dB.
compression_deck() {
    local name=$1 top=$2 includes=$3 load=$4 levels=$5
    cat > "$run/$name.sp" <<EOF
* arbringswitch transmit compression at 2.45 GHz against input level, $name
.include $header
.include $cells
.include $root/ip/tx_ring.spice
.include $root/ip/rx_branch.spice
.include $root/ip/cal_sense.spice
$includes

.param pa_amp=0.6325
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive tx_en 500
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 500
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 500
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 500
rbias bias_en 0 500
rclk cmp_clk 0 500
rchk tone_chk 0 500
rlive az_live 0 500
ccmp cmp_out 0 5f

vpa pa 0 dc 0 sin(0 {pa_amp} 2.45G)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

xdut ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 $top

.control
$load
set num_threads=1
set wr_singlescale
set wr_vecnames
save pa ant
foreach level $levels
  let amp = sqrt(0.4*10^(\$level/10))
  alterparam pa_amp = \$&amp
  reset
  tran 2p 10n 4n 2p
  wrdata ${name}_{\$level}.txt v(pa) v(ant)
end
.endc
.end
EOF
}
compression_deck compression_model arbringswitch_model "$model_top" "pre_osdi $osdi" \
    "0 10 20 24 28 30 32 33 34 35 36 37 38 39 40 42 44"
compression_deck compression_core arbringswitch "$core_top" "" "0 20 24 28 32 36 40 44 48"
simulate compression_model
simulate compression_core

# trip at more tone levels
# The threshold bench searches at -3 and then 0 dBm. Its copies here search other pairs,
# and the first tone of each pair also serves the tone check. The check at -8 dBm covers
# a -6 dBm tone that reaches tx below the matched level.
threshold_run() {
    local folder=$run/threshold_$1 first=$2 second=$3
    mkdir -p "$folder"
    {
        echo "* threshold search at $1"
        echo ".include $header"
        echo ".include $cells"
        echo ".include $root/ip/cal_sense.spice"
        grep -v -E '^\* threshold:|^\.include ' benches/threshold.sp \
            | sed "s/851n 0.4475 3980n 0.4475 3990n 0.6325)/851n $first 3980n $first 3990n $second)/"
    } > "$folder/threshold.sp"
    if ! grep -q "851n $first 3980n $first 3990n $second)" "$folder/threshold.sp"; then
        echo "could not set the tone levels in the threshold deck" >&2
        exit 1
    fi
    cd "$folder"
    ngspice -b threshold.sp > threshold.log 2>&1 || { echo "ngspice failed on $folder/threshold.sp" >&2; exit 1; }
    check_log threshold.log
    cd "$root"
}
# open-circuit amplitudes behind 50 ohm: 2 sqrt(0.1 P) for P in mW
threshold_run m8_m6 0.2518 0.3170
threshold_run m5_m4 0.3557 0.3991
threshold_run m3_0 0.4475 0.6325

# tone check alone at more levels
# The threshold copies check at three levels only. Where the tone that a case puts on tx lies
# between a failed and a passed check, or beyond them, a copy of benches/no_tone.sp with that
# tone at tx checks a level in between, at most five times.
tone_check_run() {
    local level=$1 amplitude=$2 folder=$run/check_$1
    mkdir -p "$folder"
    echo "$level" > "$folder/level"
    {
        echo "* tone check alone at $level dBm"
        echo ".include $header"
        echo ".include $cells"
        echo ".include $root/ip/cal_sense.spice"
        grep -v -E '^\* no_tone:|^\.include ' benches/no_tone.sp \
            | sed -e "s/^rswitch tx 0 25$/vtamp tamp 0 pwl(0 0 850n 0 851n $amplitude)\nbtone tone 0 v = v(tamp)*sin(2*pi*2.45e9*time)\nrtone tone tx 50\nrswitch tx 0 50/" \
                  -e "s/^tran 1n 1140n 0 1n$/option reltol=1e-3\ntran 1n 1140n 0 40p/" \
                  -e "s/no_tone\.txt/check.txt/"
    } > "$folder/check.sp"
    if [ "$(grep -c -E "^vtamp tamp 0 pwl\(0 0 850n 0 851n $amplitude\)$|^tran 1n 1140n 0 40p$|^wrdata check.txt " "$folder/check.sp")" != 3 ]; then
        echo "could not put the tone into the no-tone deck" >&2
        exit 1
    fi
    cd "$folder"
    ngspice -b check.sp > check.log 2>&1 || { echo "ngspice failed on $folder/check.sp" >&2; exit 1; }
    check_log check.log
    cd "$root"
}
for attempt in 1 2 3 4 5; do
    next=$("$python" -m arbmeas.model_records next-check "$run")
    [ -n "$next" ] || break
    tone_check_run $next
done

# calibration with cal_fsm in Icarus
mkdir -p build/model
(
    flock 9
    iverilog -g2012 -o build/model/cal_driver.vvp.part rtl/cal_fsm.sv benches/model/cal_driver.sv
    mv -f build/model/cal_driver.vvp.part build/model/cal_driver.vvp
) 9> build/model/.driver.lock
"$python" -m arbmeas.model_records corner "$run" --driver build/model/cal_driver.vvp
