* top, mid and leaf: a schematic two levels deep for the name mapping of pasizer.extracted
.subckt leaf X Y
XM1 X Y VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XM2 Z X VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XCL Y VSS cap_cmim w=5.0u l=5.0u
.ends

.subckt mid P Q
XL1 P INNER leaf
XC1 OUT VSS cap_cmim w=20.0u l=20.0u
XC2 OUT VSS cap_cmim w=20.0u l=20.0u
XC3 Q VSS cap_cmim w=10.0u l=10.0u
XR OUT INNER VSS rppd w=0.5u l=10.0u b=0
.ends

.subckt top A B
XU A B mid
.ends
