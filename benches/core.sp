* sw_core alone: on-resistance of the ring and rx nodes in transmit mode, straps and returns included

.include ../ip/sw_core.spice

Vdd vdd 0 {vdd}

* gate and trim lines from driver outputs, transmit mode and trim code 4
Vgate gate_drive 0 {vdd}
Rgate gate_drive gate 500
Rt0 t0 0 500
Rt1 t1 0 500
Vt2 t2_drive 0 {vdd}
Rt2 t2_drive t2 500

* test currents well below the 63 mA peak of a 20 dBm transmit swing
Ina 0 na dc 10m
Inb 0 nb dc 10m
Ir1 0 r1 dc 10m
Ir2 0 r2 dc 1m

Xcore na nb r1 r2 gate t0 t1 t2 0 sw_core

.control
set num_threads=1
op
let na_ohm = v(na) / 10m
let nb_ohm = v(nb) / 10m
let r1_ohm = v(r1) / 10m
let r2_ohm = v(r2) / 1m
let ring_ohm = max(na_ohm, nb_ohm)
print ring_ohm na_ohm nb_ohm r1_ohm r2_ohm
.endc

.end
