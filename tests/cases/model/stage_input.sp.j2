Fourth driver stage on VDDL driving the last stage and the M1 gate, for the last stage's input charge

.lib cornerMOSlv.lib {{ mos_lib }}
.temp {{ temp }}

VL vddl 0 {{ vddl }}
VD vdd 0 {{ vdd }}
VIN in 0 PULSE(0 {{ vddl }} {{ delay }} {{ edge }} {{ edge }} {{ flat }} {{ period }})

* FOURTH STAGE ON VDDL
XP4 a in vddl vddl sg13_lv_pmos w={{ stage4.wp }}u l={{ l }}u ng=1
XN4 a in 0 0 sg13_lv_nmos w={{ stage4.wn }}u l={{ l }}u ng=1

* LAST STAGE ON VDD, LOADED BY M1 WITH ITS DRAIN HELD
XP5 g a vdd vdd sg13_lv_pmos w={{ last.wp }}u l={{ l }}u ng=1
XN5 g a 0 0 sg13_lv_nmos w={{ last.wn }}u l={{ l }}u ng=1
XM1 x g 0 0 sg13_lv_nmos w={{ w1 }}u l={{ l }}u ng={{ fingers1 }}
VX x 0 {{ drain }}

.control
set num_threads=1
option noinit
tran {{ step }} {{ stop }}
meas tran vddl_current avg i(VL) from={{ window_start }} to={{ stop }}
echo "RESULT vddl_current $&vddl_current"
.endc

.end
