* calibration sense: bias, detector pair and comparator

.subckt cal_sense rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss

xbias bias_en nbias pbias vgate vcm vdd vss bias
xdet rx tx vgate nbias az sense ref vdd vss env_det
xcmp sense ref cmp_clk bias_en pbias nbias vcm az cmp_out vdd vss comparator

* wire loads between blocks (estimates)
* sense and ref run side by side to the comparator, so they get equal loads.
cnbias nbias vss 5f
cpbias pbias vss 3f
cvgate vgate vss 5f
cvcm vcm vss 2f
* tone check and live auto-zero controls, not yet used by the detector
ctone_chk tone_chk vss 2f
caz_live az_live vss 2f
caz az vss 5f
csense sense vss 3f
cref ref vss 3f

.ends cal_sense
