* sw_core_model: the six shunts of sw_core as sw_unit devices, with the ports of sw_core

* The values are global .params (unit_<node>_<name>) that the model bench writes from its runs
* of the core at the same corner. Ring nodes na and nb each hold two units, so each unit carries
* half of its node's admittance. The rx shunts have no trim bank.
.model sw_unit_card sw_unit

.subckt sw_core_model na nb r1 r2 gate t0 t1 t2 vss

* ring units 1 and 2 at na, 3 and 4 at nb
N1 na gate t0 t1 t2 vss sw_unit_card vmid={vdd/2} ron={unit_na_ron} isat={unit_na_isat}
+ coff={unit_na_coff} goff={unit_na_goff} ctrim0={unit_na_ctrim0} ctrim1={unit_na_ctrim1} ctrim2={unit_na_ctrim2}
+ gtrim0={unit_na_gtrim0} gtrim1={unit_na_gtrim1} gtrim2={unit_na_gtrim2}
N2 na gate t0 t1 t2 vss sw_unit_card vmid={vdd/2} ron={unit_na_ron} isat={unit_na_isat}
+ coff={unit_na_coff} goff={unit_na_goff} ctrim0={unit_na_ctrim0} ctrim1={unit_na_ctrim1} ctrim2={unit_na_ctrim2}
+ gtrim0={unit_na_gtrim0} gtrim1={unit_na_gtrim1} gtrim2={unit_na_gtrim2}
N3 nb gate t0 t1 t2 vss sw_unit_card vmid={vdd/2} ron={unit_nb_ron} isat={unit_nb_isat}
+ coff={unit_nb_coff} goff={unit_nb_goff} ctrim0={unit_nb_ctrim0} ctrim1={unit_nb_ctrim1} ctrim2={unit_nb_ctrim2}
+ gtrim0={unit_nb_gtrim0} gtrim1={unit_nb_gtrim1} gtrim2={unit_nb_gtrim2}
N4 nb gate t0 t1 t2 vss sw_unit_card vmid={vdd/2} ron={unit_nb_ron} isat={unit_nb_isat}
+ coff={unit_nb_coff} goff={unit_nb_goff} ctrim0={unit_nb_ctrim0} ctrim1={unit_nb_ctrim1} ctrim2={unit_nb_ctrim2}
+ gtrim0={unit_nb_gtrim0} gtrim1={unit_nb_gtrim1} gtrim2={unit_nb_gtrim2}

* rx shunt 1 at r1 and rx shunt 2 at r2
N5 r1 gate vss vss vss vss sw_unit_card vmid={vdd/2} ron={unit_r1_ron} isat={unit_r1_isat}
+ coff={unit_r1_coff} goff={unit_r1_goff}
N6 r2 gate vss vss vss vss sw_unit_card vmid={vdd/2} ron={unit_r2_ron} isat={unit_r2_isat}
+ coff={unit_r2_coff} goff={unit_r2_goff}
.ends sw_core_model
