Hold measurement check, ideal leak on a capacitor

* 100 nA drawn from 1 pF between 100 ns and 1100 ns, 0.1 V per microsecond
C1 hold 0 1p
ILEAK hold 0 PWL(0 0 100n 0 100.001n 100n 1100n 100n 1100.001n 0)

* RF ripple of 20 mV peak to peak on top, which the period means must remove
BOUT out 0 V = v(hold) + 0.01 * sin(2 * 3.14159265358979 * 2.44e9 * time)

.ic v(hold)=0.9

.control
set num_threads=1
set wr_singlescale
option numdgt=7
tran 5p 1200n 0 5p uic
wrdata out.txt v(out)
echo "RESULT done 1"
.endc

.end
