* threshold: calibration trip level against the tx tone, searched inside one transient

.include ../ip/bias.spice
.include ../ip/env_det.spice
.include ../ip/comparator.spice
.include ../ip/cal_sense.spice

* The run starts with bias_en low and fires cmp_clk on the calibration's schedule: a flush
* firing in the last of eight bias cycles, the tone check with a -3 dBm tone, then one
* decision every three cycles from 1500 ns. Decisions 0 to 4 search the trip at -3 dBm,
* 5 to 8 check the memory at that tone, and 9 to 13 search at 0 dBm. The leakage level
* moves only while the taps are grounded, as the trim code does.

* nominal trip, tx tone over rx leakage, 20 log(96/6)
.param nominal_db = 24.08

vdd vdd 0 {vdd}
vss vss 0 0

* tone level, open-circuit amplitude behind 50 ohm
* It starts at 850 ns, in the flush auto-zero, to keep the bias phase free of RF steps.
* 0.4475 V is -3 dBm and 0.6325 V is 0 dBm.
vtamp tamp 0 pwl(0 0 850n 0 851n 0.4475 3980n 0.4475 3990n 0.6325)

* search levels, dB of rejection above nominal
* Each window moves a level by its height toward the trip: up after a fail decision and
* down after a pass. Level 0 serves the -3 dBm search and the memory check, level 1 the
* 0 dBm search, and sel hands the leakage over between them.
vsar0 sar0 0 pwl(0 0 1530n 0 1531n 2 1549n 2 1550n 0 1830n 0 1831n 1 1849n 1 1850n 0
+ 2130n 0 2131n 0.5 2149n 0.5 2150n 0 2430n 0 2431n 0.25 2449n 0.25 2450n 0 2730n 0
+ 2731n 0.125 2749n 0.125 2750n 0)
* memory check: 10 dB more leakage, then 0.3 dB less than the trip found, 10 dB less, and back
vfixed fixed 0 pwl(0 0 2755n 0 2756n -10 2774n -10 2775n 0 3055n 0 3056n 10.3 3074n 10.3
+ 3075n 0 3355n 0 3356n 9.7 3374n 9.7 3375n 0 3655n 0 3656n -9.7 3674n -9.7 3675n 0)
vsar1 sar1 0 pwl(0 0 4230n 0 4231n 2 4249n 2 4250n 0 4530n 0 4531n 1 4549n 1 4550n 0
+ 4830n 0 4831n 0.5 4849n 0.5 4850n 0 5130n 0 5131n 0.25 5149n 0.25 5150n 0)
vsel sel 0 pwl(0 0 3980n 0 3990n 1)
* A window of height h and 19 ns area moves a 19 nF level by h volts.
blevel0 0 level0 i = v(sar0)*(v(cmp_out) > 0.5*v(vdd) ? 1 : -1) + v(fixed)
clevel0 level0 0 19n
rlevel0 level0 0 1t
blevel1 0 level1 i = v(sar1)*(v(cmp_out) > 0.5*v(vdd) ? 1 : -1)
clevel1 level1 0 19n
rlevel1 level1 0 1t
blevel level 0 v = v(level0)*(1 - v(sel)) + v(level1)*v(sel)

* PA tone at tx, loaded by the switch
btone tone 0 v = v(tamp)*sin(2*pi*2.45e9*time)
rtone tone tx 50
rswitch tx 0 50

* leakage at rx from the switch, loaded by the LNA
bleak leak 0 v = v(tamp)*pow(10, -({nominal_db} + v(level))/20)*cos(2*pi*2.45e9*time)
rleak leak rx 50
rlna rx 0 50

* logic inputs, 150 ps edges through a cell's output resistance
vclk clk_src 0 pwl(0 0 800n 0 800.15n {vdd} 900n {vdd} 900.15n 0 1100n 0 1100.15n {vdd}
+ 1300n {vdd} 1300.15n 0 1500n 0 1500.15n {vdd} 1600n {vdd} 1600.15n 0 1800n 0
+ 1800.15n {vdd} 1900n {vdd} 1900.15n 0 2100n 0 2100.15n {vdd} 2200n {vdd} 2200.15n 0
+ 2400n 0 2400.15n {vdd} 2500n {vdd} 2500.15n 0 2700n 0 2700.15n {vdd} 2800n {vdd}
+ 2800.15n 0 3000n 0 3000.15n {vdd} 3100n {vdd} 3100.15n 0 3300n 0 3300.15n {vdd}
+ 3400n {vdd} 3400.15n 0 3600n 0 3600.15n {vdd} 3700n {vdd} 3700.15n 0 3900n 0
+ 3900.15n {vdd} 4000n {vdd} 4000.15n 0 4200n 0 4200.15n {vdd} 4300n {vdd} 4300.15n 0
+ 4500n 0 4500.15n {vdd} 4600n {vdd} 4600.15n 0 4800n 0 4800.15n {vdd} 4900n {vdd}
+ 4900.15n 0 5100n 0 5100.15n {vdd} 5200n {vdd} 5200.15n 0 5400n 0 5400.15n {vdd}
+ 5500n {vdd} 5500.15n 0)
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
* Both detectors see the same carrier at the same step, so the trip holds at a coarse step.
* At 40 ps every decision was the same as at 80 ps and the latch inputs moved by at most
* 0.4 mV, about 0.03 dB (doc/step-convergence.md). No ring is in this deck, so the
* tone is not pre-warped as in the top bench.
option reltol=1e-3
save v(cmp_out) v(cmp_clk) v(vdd) v(level) v(tamp)
tran 1n 5430n 0 80p
linearize v(cmp_out) v(cmp_clk) v(vdd) v(level) v(tamp)
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(cmp_out) v(cmp_clk) v(vdd) v(level) v(tamp)
.endc

.end
