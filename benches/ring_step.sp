* ring_step: the receive-mode ring's TX-to-RX rejection at 2.45 GHz, from an AC run and from
* fixed-step transients, each at its own step with the tone as given and pre-warped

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

.param code=2

* the top's calibration run keeps this reltol, at which the step sits at its maximum
.option reltol=1e-3

Vdd vdd 0 {vdd}

* receive mode, an idle calibration, trim code from the parameter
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

* 0 dBm at tx, the antenna and the LNA as 50 ohm
Vtone txs 0 dc 0 ac 1 sin(0 0.632 2.45e9 0)
Rtx txs tx 50
Rant ant 0 50
Rrx rx 0 50

Xdut ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd 0 arbringswitch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rx txs
* The two codes at the edges of tt's passing run. Each step runs with the tone at
* 2.45 GHz and with it at atan(pi f h)/(pi h), which a trapezoidal step h maps onto 2.45 GHz.
foreach code 2 4
  alterparam code = $code
  reset
  ac lin 1 2.45G 2.45G
  let gain = v(rx)
  wrdata ring_step_ac_code{$code}.txt gain
  foreach step 6 12 24 48
    let tone = 2.45e9
    alter @vtone[sin] = [ 0 0.632 $&tone 0 ]
    tran {$step}p 40n 0 {$step}p
    wrdata ring_step_code{$code}_{$step}ps_tone.txt v(rx) v(txs)
    let warped = atan(pi*2.45e9*$step*1e-12)/(pi*$step*1e-12)
    echo "$code $step $&warped" >> ring_step_sources.txt
    alter @vtone[sin] = [ 0 0.632 $&warped 0 ]
    tran {$step}p 40n 0 {$step}p
    wrdata ring_step_code{$code}_{$step}ps_warped.txt v(rx) v(txs)
  end
end
.endc

.end
