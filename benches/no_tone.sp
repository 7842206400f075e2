* no_tone: the tone check of a calibration with nothing at tx or rx

.include ../ip/bias.spice
.include ../ip/env_det.spice
.include ../ip/comparator.spice
.include ../ip/cal_sense.spice

* Same schedule as a calibration's start: bias_en at 100 ns, the flush firing at 800 ns and
* the tone check firing at 1100 ns with tone_chk high from 900 to 1200 ns. With no tone the
* check must decide fail, so the calibration ends in cal_err.

vdd vdd 0 {vdd}
vss vss 0 0

* quiet ports, the PA and the LNA as 50 ohm
rswitch tx 0 25
rlna rx 0 25

* logic inputs, 150 ps edges through a cell's output resistance
vclk clk_src 0 pwl(0 0 800n 0 800.15n {vdd} 900n {vdd} 900.15n 0 1100n 0 1100.15n {vdd}
+ 1300n {vdd} 1300.15n 0)
rclk clk_src cmp_clk 2k
ven en_src 0 pwl(0 0 100n 0 100.15n {vdd})
ren en_src bias_en 2k
vchk chk_src 0 pwl(0 0 900n 0 900.15n {vdd} 1200n {vdd} 1200.15n 0)
rchk chk_src tone_chk 2k
vlive live_src 0 0
rlive live_src az_live 2k
* next stage of cmp_out, a flip-flop input
cout cmp_out 0 5f

xcal rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss cal_sense

.control
set num_threads=1
* The latch inputs give the check's margin, positive toward fail. At 0.5 ns the check and its
* margin were the same as at 1 ns (doc/step-convergence.md).
save v(cmp_out) v(cmp_clk) v(vdd) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
tran 1n 1140n 0 1n
linearize v(cmp_out) v(cmp_clk) v(vdd) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
set wr_singlescale
set wr_vecnames
wrdata no_tone.txt v(cmp_out) v(cmp_clk) v(vdd) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
.endc

.end
