* noise_transient: parameters of a noisy run, as signoff inlines them into run.sp
.param noise_on=1
.param fire_count=12
.param estimate_sigma_db = 1.5000
.param estimate_latch_mv = 30.0000
.param estimate_slope_mv_per_db = 20.0000
.param carried_fraction = 0.6400
.param hold_factor = 1.00000
.param trip_db = -0.25000
.param fire_db = 1.5000
.param noise_hold = 1.000e-09
