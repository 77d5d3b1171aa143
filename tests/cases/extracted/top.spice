* top, a hand-written flat extraction of schematic.spice with wire R and C
.subckt top A B
X7 xu_out__a_1_2t0 VSS cap_cmim l=20u w=20u
X1 A__label0xt1 xu_inner__a_3t0 VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 xu_out__label2xt1 VSS cap_cmim l=20u w=20u
X5 B__label1xt0 VSS cap_cmim l=10u w=10u
X2 xu_inner__a_3t1 VSS cap_cmim l=5u w=5u
X4 xu_out xu_inner VSS rppd l=10u w=0.5u postsim=1
X6 xu_xl1_z A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Rw0 xu_out xu_out__a_1_2t0 12.5
Rw1 xu_out xu_out__label2xt1 3.5
Rw2 xu_inner xu_inner__a_3t0 1.5
Rw3 xu_inner xu_inner__a_3t1 2.0
Cw0 xu_out VSS 1e-15
.ends top
