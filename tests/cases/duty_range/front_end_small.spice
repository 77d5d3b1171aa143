* Two front-end devices, the degeneration rppd and the switch pair, which the sum leaves out
.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
XMC PG VCTRL CS VSS sg13_lv_nmos w=4.0u l=0.5u ng=1
XRC CS VSS VSS rppd w=0.5u l=9.6u b=0
XMPR RS PG VDDL VDDL sg13_lv_pmos w=8.0u l=0.13u ng=2
XCPG PG VDDL cap_cmim w=10.0u l=10.0u
XM1 X G1 VSS VSS sg13_lv_nmos w=14.22u l=0.13u ng=9
XM2 PA_OUT CG X VSS sg13_lv_nmos w=42.56u l=0.13u ng=28
.ends
