* ook_pa, a hand-made stand-in for an extraction with wire R and C
.subckt ook_pa VDD VSS RF_IN DATA PA_OUT VCTRL
X0 VDD__label5xt3 vddl__label1xt98 VSS__label6xt155 rppd l=6u w=8u postsim=1
Rw0 vddl vddl__label1xt98 1.5
Cw0 vddl VSS 1e-15
X1 xloop_f__label3xt1 VSS__label6xt122 cap_cmim l=10.5u w=10.5u
Rw1 xloop_f xloop_f__label3xt1 26.1
X2 g1 xloop_sb VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=7.2u l=0.13u pre_layout=0
.ends ook_pa
