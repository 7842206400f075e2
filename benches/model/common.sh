# shared by the model benches: environment, checks, the OSDI build and the two views' decks

root=$PWD
run=${SIGNOFF_DIR:?run folder not set}
header=${SIGNOFF_HEADER:?}
cells=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}

python=python3
if [ -z "${VIRTUAL_ENV:-}" ] && [ -x "$root/.venv/bin/python3" ]; then
    python=$root/.venv/bin/python3
fi

check_log() {
    if grep -E -i -q '^error|simulation\(s\) aborted|timestep too small|no such vector|failed!|could not' "$1"; then
        grep -E -i '^error|simulation\(s\) aborted|timestep too small|no such vector|failed!|could not' "$1" >&2
        echo "ngspice reported a failure, see $1" >&2
        exit 1
    fi
}

simulate() {
    cd "$run"
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "ngspice failed on $1.sp" >&2; exit 1; }
    check_log "$1.log"
    cd "$root"
}

# model build
# Every corner runs this at once, so the build holds a lock and replaces the
# .osdi only when it is complete.
osdi=$root/build/model/sw_unit.osdi
mkdir -p build/model
(
    flock 9
    if [ ! -s "$osdi" ] || [ ip/sw_unit.va -nt "$osdi" ]; then
        openvaf ip/sw_unit.va -o "$osdi.part" > "$run/openvaf.log" 2>&1
        mv -f "$osdi.part" "$osdi"
    fi
) 9> build/model/.lock

# core alone

# Each node is driven in turn with 1 V of AC while the other three sit at AC ground,
# so every run gives one column of the core's admittance matrix at 2.45 GHz.
core_deck() {
cat > "$run/core.sp" <<EOF
* sw_core alone: admittance of its four nodes at 2.45 GHz and transmit-mode DC current
.include $header
.include $cells

xcore na nb r1 r2 gate t0 t1 t2 0 sw_core
xdrv tx_en trim0 trim1 trim2 gate t0 t1 t2 vdd 0 gate_driver
vdd vdd 0 {vdd}

ven en_drive 0 0
ren en_drive tx_en 500
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 500
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 500
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 500

vna na 0 dc 0 ac 0
vnb nb 0 dc 0 ac 0
vr1 r1 0 dc 0 ac 0
vr2 r2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* receive mode at every code
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $vdd*(\$code - 2*floor(\$code/2))
  let bit1 = $vdd*(floor(\$code/2) - 2*floor(\$code/4))
  let bit2 = $vdd*floor(\$code/4)
  alter vtrim0 dc = \$&bit0
  alter vtrim1 dc = \$&bit1
  alter vtrim2 dc = \$&bit2
  foreach port vna vnb vr1 vr2
    alter \$port acmag = 1
    ac lin 1 2.45G 2.45G
    wrdata core_rx_code{\$code}_{\$port}.txt i(vna) i(vnb) i(vr1) i(vr2)
    alter \$port acmag = 0
  end
end

* transmit mode, small signal and DC, at the reset code 4
alter ven dc = $vdd
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $vdd
foreach port vna vnb vr1 vr2
  alter \$port acmag = 1
  ac lin 1 2.45G 2.45G
  wrdata core_tx_{\$port}.txt i(vna) i(vnb) i(vr1) i(vr2)
  alter \$port acmag = 0
end
foreach port vna vnb vr1 vr2
  dc \$port 0 1.8 0.02
  wrdata core_dc_{\$port}.txt i(\$port)
end
.endc
.end
EOF
}

# both views in the same passives
# The model's top is ip/arbringswitch.spice with only the core's cell name changed, so the
# two decks differ in the core alone.
sed -e 's/^\.subckt arbringswitch /.subckt arbringswitch_model /' \
    -e 's/^\.ends arbringswitch$/.ends arbringswitch_model/' \
    -e 's/^\(xcore .*\) sw_core$/\1 sw_core_model/' \
    ip/arbringswitch.spice > "$run/arbringswitch_model.spice"
if [ "$(grep -c -E '^(\.subckt arbringswitch_model |\.ends arbringswitch_model$|xcore .* sw_core_model$)' "$run/arbringswitch_model.spice")" != 3 ]; then
    echo "could not swap the core in ip/arbringswitch.spice" >&2
    exit 1
fi
core_top=".include $root/ip/arbringswitch.spice"
model_top=".include $root/ip/sw_core_model.spice
.include $run/model_params.spice
.include $run/arbringswitch_model.spice"

# receive-mode S-parameters at every code: name, top cell, its includes, an OSDI load line,
# the analysis, and the ring file (ip/tx_ring.spice unless given)
ring_deck() {
    local name=$1 top=$2 includes=$3 load=$4 analysis=$5 ring=${6:-$root/ip/tx_ring.spice}
    cat > "$run/$name.sp" <<EOF
* arbringswitch receive-mode S-parameters at every trim code, $name
.include $header
.include $cells
.include $ring
.include $root/ip/rx_branch.spice
.include $root/ip/cal_sense.spice
$includes

vdd vdd 0 {vdd}
ven en_drive 0 0
ren en_drive tx_en 500
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 500
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 500
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 500
rbias bias_en 0 500
rclk cmp_clk 0 500
rchk tone_chk 0 500
rlive az_live 0 500
ccmp cmp_out 0 5f

vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 0 portnum 2 z0 50
vrx rx 0 dc 0 ac 0 portnum 3 z0 50

xdut ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 $top

.control
$load
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $vdd*(\$code - 2*floor(\$code/2))
  let bit1 = $vdd*(floor(\$code/2) - 2*floor(\$code/4))
  let bit2 = $vdd*floor(\$code/4)
  alter vtrim0 dc = \$&bit0
  alter vtrim1 dc = \$&bit1
  alter vtrim2 dc = \$&bit2
  $analysis
  wrdata ${name}_code{\$code}.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
end
.endc
.end
EOF
}
