Input-referred shift for an analog supply step
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

.param step = 25m

* vdda at 0.36 V, then at 0.44 V; vddd follows the corner
vdda vdda 0 0.36
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* zero input at each supply end, then the step for the gain at 0.44 V
* Each run starts from its own operating point (held_start.spice), so the shift compares two settled
* states and no step leaves its tail in a window.
vin vin 0 0
xmod vin vdda vddd vff vddd dout harness iref0=5n

.control
tran 100n 150u
wrdata dout_low_zero.txt v(dout)
alter vdda dc = 0.44
tran 100n 150u
wrdata dout_high_zero.txt v(dout)
alter vin dc = 25m
tran 100n 150u
wrdata dout_high_step.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "low_zero_start = 70e-6" >> windows.txt
echo "low_zero_stop = 150e-6" >> windows.txt
echo "high_zero_start = 70e-6" >> windows.txt
echo "high_zero_stop = 150e-6" >> windows.txt
echo "high_step_start = 70e-6" >> windows.txt
echo "high_step_stop = 150e-6" >> windows.txt
.endc
.end
