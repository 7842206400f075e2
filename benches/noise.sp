* noise: calibration chain noise at the latch input during a decision, estimated with .noise

.include ../ip/bias.spice
.include ../ip/env_det.spice
.include ../ip/comparator.spice
.include ../ip/cal_sense.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate from .noise at the operating point of the decision phase, with clk low, the
* detector and storage switches open and the taps live.
*
* A short transient first fires the comparator on the calibration's schedule: the flush, the
* tone check without a tone and then with a -3 dBm tone, and six decisions with the tone at
* the trip and 1 dB either side, at -3 dBm and then 0 dBm. The checks give the step and the
* reference detector's swing at the latch inputs, and the decisions the slope of the latch
* input against rejection and the detectors' mean outputs at the trip. The .noise runs then
* sit at an operating point whose detector outputs match those means.

.param nominal_db = 24.08

vdd vdd 0 {vdd}
vss vss 0 0

* tone level, open-circuit amplitude behind 50 ohm, -3 dBm then 0 dBm
* It starts once the taps are grounded after the check without a tone.
vtamp tamp 0 pwl(0 0 1110n 0 1111n 0.4475 2330n 0.4475 2331n 0.6325)

* rejection above nominal, stepped while the taps are grounded
vlevel level 0 pwl(0 0 1730n 0 1731n -1 2030n -1 2031n 1 2330n 1 2331n 0 2630n 0 2631n -1
+ 2930n -1 2931n 1)

* PA tone at tx, loaded by the switch
btone tone 0 v = v(tamp)*sin(2*pi*2.45e9*time)
rtone tone tx 50
rswitch tx 0 50

* leakage at rx, loaded by the LNA, with the .noise input in series
* Only the output noise is used. The detectors rectify, so the noise is referred to the trip
* with the transient's slopes rather than through vrxin.
bleak leak 0 v = v(tamp)*pow(10, -({nominal_db} + v(level))/20)*cos(2*pi*2.45e9*time)
vrxin leak leak_in dc 0 ac 1
rleak leak_in rx 50
rlna rx 0 50

* logic inputs, 150 ps edges through a cell's output resistance
vclk clk_src 0 pwl(0 0 800n 0 800.15n {vdd} 900n {vdd} 900.15n 0 1100n 0 1100.15n {vdd}
+ 1200n {vdd} 1200.15n 0 1400n 0 1400.15n {vdd} 1500n {vdd} 1500.15n 0 1700n 0
+ 1700.15n {vdd} 1800n {vdd} 1800.15n 0 2000n 0 2000.15n {vdd} 2100n {vdd} 2100.15n 0
+ 2300n 0 2300.15n {vdd} 2400n {vdd} 2400.15n 0 2600n 0 2600.15n {vdd} 2700n {vdd}
+ 2700.15n 0 2900n 0 2900.15n {vdd} 3000n {vdd} 3000.15n 0 3200n 0 3200.15n {vdd})
rclk clk_src cmp_clk 2k
ven en_src 0 pwl(0 0 100n 0 100.15n {vdd})
ren en_src bias_en 2k
* tone_chk covers both checks
vchk chk_src 0 pwl(0 0 900n 0 900.15n {vdd} 1500n {vdd} 1500.15n 0)
rchk chk_src tone_chk 2k
vlive live_src 0 0
rlive live_src az_live 2k
cout cmp_out 0 5f

xcal rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss cal_sense

* stored charge at dc
* A dc operating point cannot hold the charge that the open switches leave on the detector
* hold nodes and the storage nodes, so leakage would set them. Before the .noise runs, 1 GH
* feeds tie each hold node to its own drain (the auto-zero's value) and each storage node to
* vcm. They act below 30 Hz, under the 1 kHz start of the sweep, and carry no noise.
* During the transient they are cut by 1e15 ohm and shrunk to 1 fH, because 1 GH stalls the
* transient's first steps. vhold_sense and vhold_ref add the gate step that brings the
* detector outputs to the transient's means with the tone at the trip.
rcut_sense xcal.xdet.dsense cut_sense 1e15
lhold_sense cut_sense hold_sense 1f
vhold_sense xcal.xdet.bsense hold_sense dc 0
rcut_ref xcal.xdet.dref cut_ref 1e15
lhold_ref cut_ref hold_ref 1f
vhold_ref xcal.xdet.bref hold_ref dc 0
rcut_p xcal.xcmp.latp cut_p 1e15
lstore_p cut_p xcal.vcm 1f
rcut_n xcal.xcmp.latn cut_n 1e15
lstore_n cut_n xcal.vcm 1f
* The cold-start latch is bistable with clk low, and only its warm state lets the switches open.
rcut_warm xcal.xcmp.warm cut_warm 1e15
lwarm cut_warm vdd 1f

* hold-node kick for the settling test
* The test runs last, from the decision's operating point, with 1 uF standing in for the
* closed storage switches (latp and latn at vcm for ac). That is the state between the fall
* of az and that of azc, when the hold node's own kT/C has been frozen and the storage has
* not yet opened.
vkick kick 0 pwl(0 0 1 0)
ckick kick xcal.xdet.bsense 1f
cstore_p xcal.xcmp.latp xcal.vcm 1e-21
cstore_n xcal.xcmp.latn xcal.vcm 1e-21

* kit poly resistor beside a 1 pF capacitor, whose noise must integrate to kT/C
xrpoly poly poly_in 0 sky130_fd_pr__res_high_po w=1 l=10
vpoly poly_in 0 dc 0 ac 1
cpoly poly 0 1p

.control
set num_threads=1
* KLU breaks .noise, so the default solver is kept.
save v(cmp_clk) v(vdd) v(level) v(tamp) v(xcal.az) v(xcal.xcmp.azc) v(xcal.sense) v(xcal.ref)
+ v(xcal.xcmp.latp) v(xcal.xcmp.latn) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
tran 1n 3210n 0 40p
set tran = $curplot
meas tran sense_m3 avg v(xcal.sense) from=1689n to=1699n
meas tran ref_m3 avg v(xcal.ref) from=1689n to=1699n
meas tran sense_0 avg v(xcal.sense) from=2589n to=2599n
meas tran ref_0 avg v(xcal.ref) from=2589n to=2599n
linearize v(cmp_clk) v(vdd) v(level) v(tamp) v(xcal.az) v(xcal.xcmp.azc) v(xcal.sense) v(xcal.ref)
+ v(xcal.xcmp.latp) v(xcal.xcmp.latn) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
set wr_singlescale
set wr_vecnames
wrdata noise_tran.txt v(cmp_clk) v(vdd) v(level) v(tamp) v(xcal.az) v(xcal.xcmp.azc)
+ v(xcal.sense) v(xcal.ref) v(xcal.xcmp.latp) v(xcal.xcmp.latn) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)

* decision phase for the operating points: bias on, clk low
let supply = {$tran}.v(vdd)[0]
set supply_level = "$&supply"
alter ven dc = supply
foreach feed sense ref p n warm
  alter rcut_$feed = 1m
end
foreach feed hold_sense hold_ref store_p store_n warm
  alter l$feed = 1g
end

save all
setplot new
set keep = $curplot

* secant steps on each hold source until the detector outputs meet the transient's means
foreach dbm m3 0
  let target_sense = {$tran}.sense_$dbm
  let target_ref = {$tran}.ref_$dbm
  let shift_sense = 0
  let shift_ref = 0
  alter vhold_sense dc = 0
  alter vhold_ref dc = 0
  op
  set last = $curplot
  setplot $keep
  let out_sense = {$last}.v(xcal.sense)
  let out_ref = {$last}.v(xcal.ref)
  let gain_sense = -20
  let gain_ref = -20
  repeat 5
    let next_sense = shift_sense + (target_sense - out_sense)/gain_sense
    let next_ref = shift_ref + (target_ref - out_ref)/gain_ref
    alter vhold_sense dc = next_sense
    alter vhold_ref dc = next_ref
    op
    set last = $curplot
    setplot $keep
    if abs(next_sense - shift_sense) gt 1e-7
      let gain_sense = ({$last}.v(xcal.sense) - out_sense)/(next_sense - shift_sense)
    end
    if abs(next_ref - shift_ref) gt 1e-7
      let gain_ref = ({$last}.v(xcal.ref) - out_ref)/(next_ref - shift_ref)
    end
    let shift_sense = next_sense
    let shift_ref = next_ref
    let out_sense = {$last}.v(xcal.sense)
    let out_ref = {$last}.v(xcal.ref)
  end
  print target_sense target_ref out_sense out_ref shift_sense shift_ref > noise_op_{$dbm}.txt
  setplot $last
  print v(vdd) v(xcal.az) v(xcal.xcmp.azc) v(xcal.gnd_sense) v(xcal.live_sense) v(xcal.gnd_ref)
+ v(xcal.live_ref) v(xcal.xcmp.latp) v(xcal.xcmp.latn) v(xcal.vcm) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n) >> noise_op_{$dbm}.txt

  noise v(xcal.xcmp.s2p, xcal.xcmp.s2n) vrxin dec 20 1k 1g 1
  setplot previous
  wrdata noise_{$dbm}.txt all
  noise v(xcal.ref, xcal.sense) vrxin dec 20 1k 1g 1
  setplot previous
  wrdata noise_detector_{$dbm}.txt all
  setplot $keep
end

* the kit's poly resistor alone
noise v(poly) vpoly dec 20 1k 10g
print onoise_total > noise_poly.txt

* hold-node kick, from the last operating point (0 dBm)
* 1 MH keeps the feeds open for the test's 400 ns, where 1 GH stalls the transient's first step.
foreach feed hold_sense hold_ref store_p store_n warm
  alter l$feed = 1meg
end
alter cstore_p = 1u
alter cstore_n = 1u
alter @vkick[pwl] = [ 0 0 10n 0 10.1n 1 ]
alter @ven[pwl] = [ 0 $supply_level 1 $supply_level ]
save v(xcal.xdet.bsense) v(xcal.sense) v(xcal.ref) v(xcal.xcmp.dinp) v(xcal.xcmp.dinn)
tran 0.1n 400n 0 0.5n
linearize v(xcal.xdet.bsense) v(xcal.sense) v(xcal.ref) v(xcal.xcmp.dinp) v(xcal.xcmp.dinn)
wrdata noise_step.txt v(xcal.xdet.bsense) v(xcal.sense) v(xcal.ref) v(xcal.xcmp.dinp) v(xcal.xcmp.dinn)
.endc

.end
