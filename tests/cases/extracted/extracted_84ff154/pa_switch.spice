* pa_switch, a hand-written stand-in for an extraction with wire R and C
.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
X0 cs VCTRL__label4xt6 pg VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u
Rw0 VCTRL VCTRL__label4xt6 4.2
.ends pa_switch
