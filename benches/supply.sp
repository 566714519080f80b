Input-referred shift for an analog supply step
.include ../ip/asdm.spice
.include harness.spice

.param step = 25m

* vdda ramps to the corner's supply, moves to 0.36 V at 40 us and steps to 0.44 V in 10 us at 350 us;
* vddd follows the corner
vdda vdda 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 0.36 350u 0.36 360u 0.44)
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* input 0 across the supply step, then the step for the gain
* The duty settles within about 270 us of power-up, and after a step with a time constant near 45 us.
* Both zero windows follow only the power-up or the supply step, so no input step can leave its tail in
* the shift; the gain window starts 150 us after the input step and reads about 4 % low, which makes the
* shift read about 4 % high.
vin vin 0 pwl(0 0 620u 0 621u {step})
xmod vin vdda vddd vff dout harness

.control
tran 20n 850u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "low_zero_start = 270e-6" >> windows.txt
echo "low_zero_stop = 350e-6" >> windows.txt
echo "high_zero_start = 540e-6" >> windows.txt
echo "high_zero_stop = 620e-6" >> windows.txt
echo "high_step_start = 770e-6" >> windows.txt
echo "high_step_stop = 850e-6" >> windows.txt
.endc
.end
