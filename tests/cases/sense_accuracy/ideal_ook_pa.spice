.subckt ook_pa VDD VSS RF_IN DATA PA_OUT VCTRL
XLOOP VDDL VSS G1 DATA VCTRL duty_loop

* VDDL FILTER
* A fixed 500 uA load sets VDDL near 1.1 V, and is the hand value of the VDDL current
XRL VDD VDDL VSS rppd w=8u l=6u b=0
CL VDDL VSS 10p
ILOAD VDDL VSS 500u

* G1
* Above 0.6 V for the flat top plus one edge, 102.459 ps of 409.836 ps
VG1 G1 VSS PULSE(0 1.2 0 50p 50p 52.459p 409.836p)
RIN RF_IN VSS 1meg
.ends

.subckt duty_loop VDDL VSS G1 DATA VCTRL
* SO is G1 scaled to VDDL. Its edges are symmetric, so its mean is the duty times VDDL
BSO SO VSS V = V(VDDL) * V(G1) / 1.2
RF SO F 60k
CF F VSS 165f
RDATA DATA VSS 1meg
RCTRL VCTRL VSS 1meg
.ends
