* duty_loop, a hand-written stand-in for an extraction with wire R and C: the nets the port deck starts
.subckt duty_loop VDDL VSS G1 DATA VCTRL
X0 fr DATA f__a_13306_2264t0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 ao datab VCTRL VCTRL sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Rw0 f f__a_13306_2264t0 23.2
.ends duty_loop
