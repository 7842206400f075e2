* detector taps at 2.45 GHz: gate fractions, trip ratio and the load at rx in each tap state

.include ../ip/env_det.spice

vdd vdd 0 {vdd}

* rf ports, 50 ohm sources into 50 ohm loads as in the threshold bench
vrxsrc rxsrc 0 dc 0 ac 1
rrxsrc rxsrc rx 50
rrxload rx 0 50
vrxprobe rx rxpin dc 0
vtxsrc txsrc 0 dc 0 ac 1
rtxsrc txsrc tx 50
rtxload tx 0 50

* controls from the comparator's and the bias block's outputs, decision state first
venb enb_drive 0 0
renb enb_drive enb 500
vaz az_drive 0 0
raz az_drive az 500
vgnd gnd_drive 0 0
rgnd_sense gnd_drive gnd_sense 500
rgnd_ref gnd_drive gnd_ref 500
vlive live_drive 0 {vdd}
rlive_sense live_drive live_sense 500
rlive_ref live_drive live_ref 500

* comparator inputs as loads
csense sense 0 100f
cref ref 0 100f

xdet rxpin tx enb az gnd_sense live_sense gnd_ref live_ref sense ref vdd 0 env_det

* hold feeds
* With az low the hold nodes float at dc. 1 GH feeds tie each hold node to its own drain, the
* value that the auto-zero leaves there, and are open at 2.45 GHz.
lhold_sense xdet.dsense xdet.bsense 1g
lhold_ref xdet.dref xdet.bref 1g

.control
set num_threads=1
let omega = 2*pi*2.45e9
op
let supply = v(vdd)
set supply_level = "$&supply"

* decision: bias on, taps live
ac lin 1 2.45g 2.45g
let sense_fraction = mag(v(xdet.gsense)/v(rx))
let ref_fraction = mag(v(xdet.gref)/v(tx))
let trip_db = 20*log10(sense_fraction/ref_fraction)
let live_c_ff = imag(i(vrxprobe)/v(rx))/omega*1e15
let live_g_us = real(i(vrxprobe)/v(rx))*1e6
print sense_fraction ref_fraction trip_db live_c_ff live_g_us

* auto-zero: bias on, taps grounded
alter vgnd dc = $supply_level
alter vlive dc = 0
ac lin 1 2.45g 2.45g
let ground_c_ff = imag(i(vrxprobe)/v(rx))/omega*1e15
let ground_g_us = real(i(vrxprobe)/v(rx))*1e6
print ground_c_ff ground_g_us

* receive: bias off, controls as in auto-zero
alter venb dc = $supply_level
ac lin 1 2.45g 2.45g
let off_c_ff = imag(i(vrxprobe)/v(rx))/omega*1e15
let off_g_us = real(i(vrxprobe)/v(rx))*1e6
print off_c_ff off_g_us
.endc

.end
