* noise_transient: calibration decisions with seeded noise at the detectors, about one sigma either side of the trip

.include ../ip/bias.spice
.include ../ip/env_det.spice
.include ../ip/comparator.spice
.include ../ip/cal_sense.spice
.include noise_transient_sources.sp

* Each corner of benches/noise_transient.toml sets noise_on, fire_count and tran_step.
* A silent run (noise_on = 0, fire_count = 0) searches the trip in seven firings and
* reads nothing from noise_transient_sources.sp. A noisy run (noise_on = 1) skips the
* search and fires fire_count times at trip_db + fire_db and trip_db - fire_db in turn,
* with trip_db, fire_db and every source's size from noise_transient_sources.sp. Its
* first quiet_firings decisions are silent and give the latch inputs at both levels. The
* tone stays at -3 dBm, where one sigma of the estimate is the larger in dB.

.param nominal_db = 24.08
.param search_firings = 7
.param quiet_firings = 4
.param fire_start = {1500n + (1 - noise_on)*search_firings*300n}
.param stop_time = {fire_start + (fire_count - 1)*300n + 30n}

vdd vdd 0 {vdd}
vss vss 0 0

* tone level, -3 dBm behind 50 ohm from 850 ns
vtamp tamp 0 pwl(0 0 850n 0 851n 0.4475)

* search, as in the threshold bench
* Windows of 2 dB down to 0.0625 dB after firings 0 to 5, so firing 6 sits within
* 0.0625 dB of the silent trip.
vsar sar 0 pwl(0 0 1530n 0 1531n 2 1549n 2 1550n 0 1830n 0 1831n 1 1849n 1 1850n 0
+ 2130n 0 2131n 0.5 2149n 0.5 2150n 0 2430n 0 2431n 0.25 2449n 0.25 2450n 0
+ 2730n 0 2731n 0.125 2749n 0.125 2750n 0 3030n 0 3031n 0.0625 3049n 0.0625 3050n 0)
bsearch 0 search i = v(sar)*(v(cmp_out) > 0.5*v(vdd) ? 1 : -1)
csearch search 0 19n
rsearch search 0 1t

* fired levels
* fire switches on during the auto-zero before the first fired decision, and side
* turns over 30 ns after every firing, while the taps are grounded: the first fired
* decision sits above the trip, the next below, and so on.
vfire fire 0 pwl(0 0 {fire_start - 270n} 0 {fire_start - 269n} 1)
vside side 0 pulse(1 -1 {fire_start + 30n} 1n 1n 299n 600n)
blevel level 0 v = (noise_on > 0.5 ? trip_db : v(search)) + fire_db*v(side)*v(fire)

* PA tone at tx, loaded by the switch
btone tone 0 v = v(tamp)*sin(2*pi*2.45e9*time)
rtone tone tx 50
rswitch tx 0 50

* leakage at rx from the switch, loaded by the LNA
bleak leak 0 v = v(tamp)*pow(10, -({nominal_db} + v(level))/20)*cos(2*pi*2.45e9*time)
rleak leak rx 50
rlna rx 0 50

* logic inputs, 150 ps edges through a cell's output resistance
* The flush and the tone check fire as in the threshold bench. From 1500 ns a pulse in
* series adds one firing every 300 ns, 100 ns high.
vclk clk_src clk_mid pwl(0 0 800n 0 800.15n {vdd} 900n {vdd} 900.15n 0 1100n 0
+ 1100.15n {vdd} 1300n {vdd} 1300.15n 0)
vclk_run clk_mid 0 pulse(0 {vdd} 1500n 150p 150p 99.85n 300n)
rclk clk_src cmp_clk 2k
ven en_src 0 pwl(0 0 100n 0 100.15n {vdd})
ren en_src bias_en 2k
vchk chk_src 0 pwl(0 0 900n 0 900.15n {vdd} 1200n {vdd} 1200.15n 0)
rchk chk_src tone_chk 2k
vlive live_src 0 0
rlive live_src az_live 2k
cout cmp_out 0 5f

xcal rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss cal_sense

* seeded noise
* noise_gate opens 5 ns after the clock of the last quiet firing, once the latch has decided.
vnoise_gate noise_gate 0 pwl(0 0 {fire_start + (quiet_firings - 1)*300n + 5n} 0
+ {fire_start + (quiet_firings - 1)*300n + 6n} 1)
* Each trrandom source draws a Gaussian value every noise_hold and holds it, and a
* 1 A/V controlled source turns it into a current. The sizes and their derivation are in
* noise_transient_sources.sp. Current sources cannot carry trrandom here, since ngspice 45
* holds an isrc's trrandom at its first value for the whole run. The draws start at 0.37 ns,
* off every clock and enable corner: with draws at 0 ns (80 ps step) or 0.5 ns (40 ps step)
* past the corners, the run stopped at the enable edge with a step too small.
* Drain-current noise of each detector, drain to source.
vnoise_det_sense noise_det_sense 0 dc 0 trrandom(2 {noise_hold} 0.37n {noise_on*det_sense_rms} 0)
bnoise_det_sense xcal.xdet.dsense vss i = v(noise_det_sense)*v(noise_gate)
vnoise_det_ref noise_det_ref 0 dc 0 trrandom(2 {noise_hold} 0.37n {noise_on*det_ref_rms} 0)
bnoise_det_ref xcal.xdet.dref vss i = v(noise_det_ref)*v(noise_gate)
* Thermal noise of each 5k gate resistor, as its Norton current between hold node and gate.
vnoise_gate_sense noise_gate_sense 0 dc 0 trrandom(2 {noise_hold} 0.37n {noise_on*gate_sense_rms} 0)
bnoise_gate_sense xcal.xdet.bsense xcal.xdet.gsense i = v(noise_gate_sense)*v(noise_gate)
vnoise_gate_ref noise_gate_ref 0 dc 0 trrandom(2 {noise_hold} 0.37n {noise_on*gate_ref_rms} 0)
bnoise_gate_ref xcal.xdet.bref xcal.xdet.gref i = v(noise_gate_ref)*v(noise_gate)

* run values for the post script
vrun_on run_on 0 {noise_on}
vrun_stop run_stop 0 {stop_time}
vrun_step run_step 0 {tran_step}
vrun_trip run_trip 0 {trip_db}
vrun_fire run_fire 0 {fire_db}
vrun_hold run_hold 0 {noise_hold}

.control
set num_threads=1
* 80 ps is the threshold bench's step. At 40 ps the silent run gave the same search and
* trip with the latch inputs within 1.34 mV, and the noisy run, drawing the same values,
* the same 40 of 40 fired decisions (make noise-transient, 2026-12-24, commit 0ee9b6f).
option reltol=1e-3
let stop = @vrun_stop[dc]
let step = @vrun_step[dc]
set stop_text = "$&stop"
set step_text = "$&step"
save v(cmp_out) v(cmp_clk) v(vdd) v(level) v(tamp) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
+ @m.xcal.xdet.xmdetsense.msky130_fd_pr__nfet_01v8[id] @m.xcal.xdet.xmdetsense.msky130_fd_pr__nfet_01v8[gm]
+ @m.xcal.xdet.xmdetref.msky130_fd_pr__nfet_01v8[id] @m.xcal.xdet.xmdetref.msky130_fd_pr__nfet_01v8[gm]
tran 1n $stop_text 0 $step_text

* detectors over the 100 ns before firing 6, the silent search's last
meas tran id_sense avg @m.xcal.xdet.xmdetsense.msky130_fd_pr__nfet_01v8[id] from=3199n to=3299n
meas tran gm_sense avg @m.xcal.xdet.xmdetsense.msky130_fd_pr__nfet_01v8[gm] from=3199n to=3299n
meas tran id_ref avg @m.xcal.xdet.xmdetref.msky130_fd_pr__nfet_01v8[id] from=3199n to=3299n
meas tran gm_ref avg @m.xcal.xdet.xmdetref.msky130_fd_pr__nfet_01v8[gm] from=3199n to=3299n
let noise_on = @vrun_on[dc]
let trip_db = @vrun_trip[dc]
let fire_db = @vrun_fire[dc]
let tran_step = @vrun_step[dc]
let noise_hold = @vrun_hold[dc]
let gate_sense_ohm = @r.xcal.xdet.xrgsense.rbody[resistance] + @r.xcal.xdet.xrgsense.rhead[resistance]
let gate_ref_ohm = @r.xcal.xdet.xrgref.rbody[resistance] + @r.xcal.xdet.xrgref.rhead[resistance]
let load_sense_ohm = @r.xcal.xdet.xrloadsense1.rbody[resistance] + @r.xcal.xdet.xrloadsense1.rhead[resistance]
let load_sense_ohm = load_sense_ohm + @r.xcal.xdet.xrloadsense2.rbody[resistance] + @r.xcal.xdet.xrloadsense2.rhead[resistance]
let load_ref_ohm = @r.xcal.xdet.xrloadref1.rbody[resistance] + @r.xcal.xdet.xrloadref1.rhead[resistance]
let load_ref_ohm = load_ref_ohm + @r.xcal.xdet.xrloadref2.rbody[resistance] + @r.xcal.xdet.xrloadref2.rhead[resistance]
print noise_on trip_db fire_db tran_step noise_hold id_sense gm_sense id_ref gm_ref gate_sense_ohm gate_ref_ohm
+ load_sense_ohm load_ref_ohm > noise_transient_run.txt

linearize v(cmp_out) v(cmp_clk) v(vdd) v(level) v(tamp) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
set wr_singlescale
set wr_vecnames
wrdata noise_transient.txt v(cmp_out) v(cmp_clk) v(vdd) v(level) v(tamp) v(xcal.xcmp.s2p) v(xcal.xcmp.s2n)
.endc

.end
