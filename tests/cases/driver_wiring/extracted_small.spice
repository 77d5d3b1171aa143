* pa_switch, a hand-written stand-in of an extracted netlist
.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
X0 d1__a_1_2t0 nando VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 d1__a_1_2t0 d1 12.5
C0 d1__a_1_2t0 VSS__label1xt3 1.5f
C1 d1 vddl__label0xt2 0.5f
C2 nando d1 250a
C3 G1__label6xt1 VSS 2e-15
.ends
