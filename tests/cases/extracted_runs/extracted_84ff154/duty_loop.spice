* duty_loop, a hand-made stand-in for an extraction with wire R and C
.subckt duty_loop VDDL VSS G1 DATA VCTRL
X0 n3 n3 n2 n2 sg13_lv_pmos w=8u l=0.25u
Rw0 n3 n3__a_1_2t0 3.2
Cw0 n3 VSS 2e-16
.ends duty_loop
