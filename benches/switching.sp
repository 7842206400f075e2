* arbringswitch switching time, both tx_en edges with 0 dBm tones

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

* en_start is the tx_en level before the edge as a share of vdd. The rising edge is timed with
* the PA tone at tx and the antenna as load, the falling edge with the tone at ant and rx as load.
.param en_start=0 tx_amp=0.6325 ant_amp=0

Vdd vdd 0 {vdd}

* tx_en from a logic output, 150 ps edge at 5 ns
Ven en_drive 0 pwl(0 {vdd*en_start} 5n {vdd*en_start} 5.15n {vdd*(1-en_start)})
Ren en_drive tx_en 500

* trim code 4 and an idle calibration
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 500
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 500
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive trim2 500
Rbias bias_en 0 500
Rclk cmp_clk 0 500
Rchk tone_chk 0 500
Rlive az_live 0 500
Ccmp cmp_out 0 5f

* PA, antenna and LNA, each source 0 dBm available or silent
Vpa pa 0 dc 0 sin(0 {tx_amp} 2.45G)
Rpa pa tx 50
Vantenna antenna 0 dc 0 sin(0 {ant_amp} 2.45G)
Rantenna antenna ant 50
Rrx rx 0 50

Xdut ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 arbringswitch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* At 2.5 ps the settling time was the same as at 5 ps to 1 ps (doc/step-convergence.md).
save tx_en ant rx

* receive to transmit
alterparam en_start = 0
alterparam tx_amp = 0.6325
alterparam ant_amp = 0
reset
tran 5p 60n 0 5p
wrdata switching_rise.dat v(tx_en) v(ant)

* transmit to receive
alterparam en_start = 1
alterparam tx_amp = 0
alterparam ant_amp = 0.6325
reset
tran 5p 60n 0 5p
wrdata switching_fall.dat v(tx_en) v(rx)
.endc

.end
