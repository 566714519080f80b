Input-referred shift for an analog supply step
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

.param input = 0

* analog supply set by vdd for each run; vddd follows the corner
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* zero input at each supply end, then the step for the gain at 0.44 V
* Each run starts from its own operating point, with the held start's supply behind the header at that
* run's vdda. The supply is changed with alterparam and reset, because alter leaves the .ic where it was,
* and a run held at the other supply end settled over about 0.4 ms at slow. The post prints how far the
* duty moved between the halves of each window.
vin vin 0 {input}
xmod vin vdda vddd vff vddd dout harness iref0=5n

.control
alterparam vdd = 0.36
reset
tran 100n 150u
wrdata dout_low_zero.txt v(dout)
alterparam vdd = 0.44
reset
tran 100n 150u
wrdata dout_high_zero.txt v(dout)
alterparam input = 25m
reset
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
