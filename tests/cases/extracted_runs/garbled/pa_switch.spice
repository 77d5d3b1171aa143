* pa_switch, a hand-made stand-in for an extraction with wire R and C
.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
X0 x__a_16064_346t6 cg VSS__label1xt56 VSS sg13_lv_nmos w=1.52u l=0.13u
Rw0 G1 G1__label2xt1 14.0
.ends pa_switch
