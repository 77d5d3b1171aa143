VDDL filter alone under the supply aggressor

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.temp 27

* AGGRESSOR AND FILTER
VSUP sup 0 PULSE(1.15 1.25 0 0.5n 0.5n 9.5n 20n)
RSUP sup vdd 5
XRL vdd vddl 0 rppd w=8u l=9u b=0
XCL1 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL2 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL3 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL4 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL5 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL6 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL7 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL8 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL9 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL10 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL11 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL12 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL13 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL14 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL15 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL16 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL17 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL18 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL19 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL20 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL21 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL22 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL23 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL24 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL25 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL26 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL27 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL28 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL29 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL30 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL31 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL32 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL33 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL34 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL35 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL36 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL37 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL38 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL39 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
XCL40 0 vddl 0 0 sg13_lv_nmos w=10u l=10u ng=1
ILOAD vddl 0 250u
.ic v(vddl)=1.125

* R AND C ALONE
VR r 0 0.1
XR r 0 0 rppd w=8u l=9u b=0
VG g 0 DC 1.1 AC 1
XG 0 g 0 0 sg13_lv_nmos w=10u l=10u ng=1

.control
set num_threads=1
set wr_singlescale
op
let resistance = 0.1 / (-i(vr))
echo "RESULT resistance $&resistance"
ac lin 1 1meg 1meg
let capacitance = -40 * imag(i(vg)) / (2 * pi * 1e6)
echo "RESULT capacitance $&capacitance"
tran 0.05n 180n 90n 0.05n
wrdata vdd.txt v(vdd)
wrdata vddl.txt v(vddl)
.endc

.end
