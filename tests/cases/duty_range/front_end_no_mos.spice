.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
XRC CS VSS VSS rppd w=0.5u l=9.6u b=0
XM1 X G1 VSS VSS sg13_lv_nmos w=14.22u l=0.13u ng=9
.ends
