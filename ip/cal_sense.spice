* calibration sense: bias, detector pair and comparator

.subckt cal_sense rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss

xbias bias_en nbias pbias vcm enb vdd vss bias
xdet rx tx enb az gnd_sense live_sense gnd_ref live_ref sense ref vdd vss env_det
* More leakage pulls sense down, which must set cmp_out, so sense goes to the inverting input.
xcmp ref sense cmp_clk tone_chk az_live enb pbias nbias vcm az gnd_sense live_sense gnd_ref live_ref cmp_out vdd vss comparator

* wire loads between blocks (estimates)
* sense and ref run side by side to the comparator, so they get equal loads.
cnbias nbias vss 5f
cpbias pbias vss 3f
cvcm vcm vss 2f
cenb enb vss 3f
ctone_chk tone_chk vss 2f
caz_live az_live vss 2f
caz az vss 3f
cgnd_sense gnd_sense vss 3f
cgnd_ref gnd_ref vss 3f
clive_sense live_sense vss 3f
clive_ref live_ref vss 3f
csense sense vss 3f
cref ref vss 3f

.ends cal_sense
