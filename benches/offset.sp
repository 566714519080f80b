Input-referred offset of one mismatch sample
.include ../ip/asdm.spice
.include harness.spice

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* zero input, then 25 mV for the gain of the same sample
* Thirty samples of this deck are most of CI's time, so the step window starts only 100 us after the step,
* where the gain is about 11 % short of its final value; each offset, and so sigma, reads about 11 % high.
vin vin 0 pwl(0 0 350u 0 351u 25m)
xmod vin vdda vddd vff dout harness

.control
tran 20n 530u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 5" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "zero_start = 270e-6" >> windows.txt
echo "zero_stop = 350e-6" >> windows.txt
echo "step_start = 450e-6" >> windows.txt
echo "step_stop = 530e-6" >> windows.txt
.endc
.end
