* arbringswitch receive-mode S-parameters at every trim code, port 1 ant, port 2 tx, port 3 rx

.include ../ip/coil.spice
.include ../ip/qwave.spice
.include ../ip/tx_ring.spice
.include ../ip/rx_branch.spice
.include ../ip/sw_core.spice
.include ../ip/gate_driver.spice
.include ../ip/bias.spice
.include ../ip/env_det.spice
.include ../ip/comparator.spice
.include ../ip/cal_sense.spice
.include ../ip/arbringswitch.spice

.param code=0

Vdd vdd 0 {vdd}

* control pins from logic outputs, receive mode, trim code from the parameter
Ven en_drive 0 0
Ren en_drive tx_en 500
Vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
Rtrim0 trim0_drive trim0 500
Vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rtrim1 trim1_drive trim1 500
Vtrim2 trim2_drive 0 {vdd*floor(code/4)}
Rtrim2 trim2_drive trim2 500
Rbias bias_en 0 500
Rclk cmp_clk 0 500
Rchk tone_chk 0 500
Rlive az_live 0 500
Ccmp cmp_out 0 5f

Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vtx tx 0 dc 0 ac 0 portnum 2 z0 50
Vrx rx 0 dc 0 ac 0 portnum 3 z0 50

Xdut ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 arbringswitch

.control
set num_threads=1
* no save line, since ngspice drops the S vectors of an sp run when nodes are filtered
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  sp lin 21 2.4G 2.5G
  wrdata sparam_rx_code{$code}.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
end
.endc

.end
