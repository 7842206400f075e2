* one 50 ohm quarter-wave section between two 50 ohm ports

.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.temp 27
.include IP_DIR/coil.spice
.include IP_DIR/qwave.spice

Vin a 0 dc 0 ac 1 portnum 1 z0 50
Vout b 0 dc 0 ac 0 portnum 2 z0 50
Xsection a b 0 qwave z0=50

.control
set num_threads=1
sp lin 3 2.4G 2.5G
set wr_singlescale
set wr_vecnames
wrdata qwave_alone.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end
