* ook_pa, a hand-written stand-in for an extraction with wire R and C: the MIM units and the started nets
.subckt ook_pa VDD VSS RF_IN DATA PA_OUT VCTRL
X1 VCTRL__label10xt4 VSS__label6xt64 cap_cmim l=20u w=20u
X2 VCTRL__label10xt2 VSS__label6xt66 cap_cmim l=20u w=20u
X3 VCTRL__label10xt5 VSS__label6xt63 cap_cmim l=20u w=20u
X4 VCTRL__label10xt3 VSS__label6xt65 cap_cmim l=20u w=20u
X5 xloop_t__label4xt1 VSS__label6xt187 cap_cmim l=10.5u w=10.5u
X6 xloop_f__label3xt1 VSS__label6xt122 cap_cmim l=10.5u w=10.5u
X7 xloop_fr DATA xloop_f__label3xt0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X8 xloop_tr DATA xloop_t__label4xt0 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X9 xloop_ao xloop_datab VCTRL VCTRL sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Rw0 xloop_f xloop_f__label3xt1 26.1
Rw1 xloop_f xloop_f__label3xt0 23.2
Rw2 xloop_t xloop_t__label4xt1 20.5
Rw3 xloop_t xloop_t__label4xt0 19.8
Cw0 g1 VSS 2.1e-15
Cw1 vddl VSS 1e-15
.ends ook_pa
