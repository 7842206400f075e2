* arbringswitch transmit compression at 2.45 GHz, small level against 20 and 24 dBm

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

* open-circuit amplitude of the 50 ohm PA source, 0.6325 V is 0 dBm available
.param pa_amp=0.6325

Vdd vdd 0 {vdd}

* control pins from logic outputs, transmit mode and trim code 4
Ven en_drive 0 {vdd}
Ren en_drive tx_en 500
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

* PA, antenna and LNA
Vpa pa 0 dc 0 sin(0 {pa_amp} 2.45G)
Rpa pa tx 50
Rant ant 0 50
Rrx rx 0 50

Xdut ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 arbringswitch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pa ant

* every level runs with the same step and window
* At 1 ps both figures were the same as at 2 ps to 0.0001 dB (doc/step-convergence.md).
alterparam pa_amp = 0.6325
reset
tran 2p 10n 4n 2p
wrdata compression_0dbm.dat v(pa) v(ant)

alterparam pa_amp = 6.325
reset
tran 2p 10n 4n 2p
wrdata compression_20dbm.dat v(pa) v(ant)

alterparam pa_amp = 10.024
reset
tran 2p 10n 4n 2p
wrdata compression_24dbm.dat v(pa) v(ant)
.endc

.end
