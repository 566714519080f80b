Input-referred offset of one mismatch sample
.include ../ip/asdm.spice
.include harness.spice

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* zero input, then 25 mV for the gain of the same sample
* Thirty samples of this deck are most of CI's time, so the step window runs from 40 to 120 us after the
* step. With the duty settling at a time constant near 45 us, the gain over that window is about 19 % short
* of its final value, so each offset, and so sigma, reads about 24 % high. A 60 us window held only three
* whole periods in some samples.
vin vin 0 pwl(0 0 350u 0 351u 25m)
xmod vin vdda vddd vff dout harness

.control
tran 20n 470u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "zero_start = 270e-6" >> windows.txt
echo "zero_stop = 350e-6" >> windows.txt
echo "step_start = 390e-6" >> windows.txt
echo "step_stop = 470e-6" >> windows.txt
.endc
.end
