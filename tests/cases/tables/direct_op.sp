Direct operating point of one sg13_lv_nmos, W 3 um in two fingers, L 0.13 um, per um of width, at tt 27 C, read from terminal currents

.lib cornerMOSlv.lib mos_tt
.temp 27

VG g 0 dc 0 ac 1
VD d 0 dc 0 ac 0
XM1 d g 0 0 sg13_lv_nmos w=3u l=0.13u ng=2

.control
set num_threads=1

* GRID POINT
alter VG dc=0.9
alter VD dc=0.6
op
let id = -i(VD) / 3
echo "RESULT grid_id $&id"
ac lin 1 1meg 1meg
let gm = real(-i(VD)) / 3
let cgg = imag(-i(VG)) / (2 * pi * 1e6 * 3)
echo "RESULT grid_gm $&gm"
echo "RESULT grid_cgg $&cgg"

* CELL CENTRE
alter VG dc=0.925
alter VD dc=0.625
op
let id = -i(VD) / 3
echo "RESULT centre_id $&id"
ac lin 1 1meg 1meg
let gm = real(-i(VD)) / 3
let cgg = imag(-i(VG)) / (2 * pi * 1e6 * 3)
echo "RESULT centre_gm $&gm"
echo "RESULT centre_cgg $&cgg"
.endc

.end
