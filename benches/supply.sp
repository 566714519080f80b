Input-referred shift for an analog supply step
.include ../ip/asdm.spice
.include harness.spice

.param step = 25m

* vdda ramps to the corner's supply, moves to 0.36 V at 40 us and steps to 0.44 V in 10 us at 530 us;
* vddd follows the corner
vdda vdda 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 0.36 530u 0.36 540u 0.44)
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* input 0, then the step for the gain, held across the supply step, then 0 again
* The OTA settles io to 0.1 nA about 220 us after power-up and within 150 us of a step, so the first
* window starts at 250 us and each later one 150 us after its step.
vin vin 0 pwl(0 0 330u 0 331u {step} 850u {step} 851u 0)
xmod vin vdda vddd vff dout harness

.control
tran 20n 1080u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 5" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "low_zero_start = 250e-6" >> windows.txt
echo "low_zero_stop = 330e-6" >> windows.txt
echo "low_step_start = 450e-6" >> windows.txt
echo "low_step_stop = 530e-6" >> windows.txt
echo "high_step_start = 690e-6" >> windows.txt
echo "high_step_stop = 850e-6" >> windows.txt
echo "high_zero_start = 1000e-6" >> windows.txt
echo "high_zero_stop = 1080e-6" >> windows.txt
.endc
.end
