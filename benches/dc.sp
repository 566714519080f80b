Modulation depth and free-running frequency
.include ../ip/asdm.spice
.include harness.spice

.param vdiff = 75m

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* one modulator, the input stepped from 0 to +75 mV to -75 mV
* Three modulators in one deck shared every time step of all three, so a single one stepped through the
* levels runs several times faster. The duty settles within about 270 us of power-up, and after an input
* step with a time constant near 45 us, so the first window starts at 270 us and the others 130 us after
* their steps; over those windows u reads about 2 % low. The post prints
* how far the duty moved between the halves of each window. A window of 100 us holds at least four periods
* at 75 mV at slow.
vin vin 0 pwl(0 0 370u 0 371u {vdiff} 600u {vdiff} 601u {-vdiff})
xmod vin vdda vddd vff dout harness

.control
tran 20n 830u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "zero_start = 270e-6" >> windows.txt
echo "zero_stop = 370e-6" >> windows.txt
echo "pos_start = 500e-6" >> windows.txt
echo "pos_stop = 600e-6" >> windows.txt
echo "neg_start = 730e-6" >> windows.txt
echo "neg_stop = 830e-6" >> windows.txt
.endc
.end
