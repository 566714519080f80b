Input-referred shift for an analog supply step
.include ../ip/asdm.spice
.include harness.spice

.param step = 25m

* vdda ramps to the corner's supply, moves to 0.36 V at 40 us and steps to 0.44 V in 10 us at 380 us;
* vddd follows the corner
vdda vdda 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 0.36 380u 0.36 390u 0.44)
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* input 0, then the step for the gain, held across the supply step, then 0 again
* The OTA's mirror nodes settle with a time constant near 30 us, so each window starts 70 us after an
* input step and 140 us after the supply step.
vin vin 0 pwl(0 0 230u 0 231u {step} 600u {step} 601u 0)
xmod vin vdda vddd vff dout harness

.control
tran 20n 750u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 5" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "low_zero_start = 150e-6" >> windows.txt
echo "low_zero_stop = 230e-6" >> windows.txt
echo "low_step_start = 300e-6" >> windows.txt
echo "low_step_stop = 380e-6" >> windows.txt
echo "high_step_start = 520e-6" >> windows.txt
echo "high_step_stop = 600e-6" >> windows.txt
echo "high_zero_start = 670e-6" >> windows.txt
echo "high_zero_stop = 750e-6" >> windows.txt
.endc
.end
