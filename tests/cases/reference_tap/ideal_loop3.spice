.subckt duty_loop VDDL VSS G1 DATA VCTRL
* Equal resistors for the reference PMOS and an ideal tap buffer
R1 VDDL N1 100k
R2 N1 N2 100k
R3 N2 VSS 100k
ET T VSS N2 VSS 1
RK1 VDDL K1 100k
RK2 K1 K2 100k
RK3 K2 VSS 100k
RG1 G1 VSS 1meg
RDATA DATA VSS 1meg
RCTRL VCTRL VSS 1meg
.ends
