* Control stage whose mirror gate also feeds a resistor to VSS
.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
XMC PG VCTRL CS VSS sg13_lv_nmos w=4.0u l=0.5u ng=1
XRC CS VSS VSS rppd w=0.5u l=9.6u b=0
XMPM PG PG VDDL VDDL sg13_lv_pmos w=8.0u l=0.13u ng=2
XCPG PG VDDL cap_cmim w=10.0u l=10.0u
XMPR RS PG VDDL VDDL sg13_lv_pmos w=8.0u l=0.13u ng=2
XRL PG VSS VSS rppd w=0.5u l=20.0u b=0
.ends
