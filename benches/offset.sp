Input-referred offset of one mismatch sample
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

* supplies at their level from the start
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* zero input, then 25 mV for the gain of the same sample
* Each run starts from its own operating point (held_start.spice). Both windows sit at the same time after
* their starts, so the bias lines' settling is alike in both and drops out of the gain.
vin vin 0 0
xmod vin vdda vddd vff vddd dout harness iref0=5n

.control
tran 100n 130u
wrdata dout_zero.txt v(dout)
alter vin dc = 25m
tran 100n 130u
wrdata dout_step.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "zero_start = 60e-6" >> windows.txt
echo "zero_stop = 130e-6" >> windows.txt
echo "step_start = 60e-6" >> windows.txt
echo "step_stop = 130e-6" >> windows.txt
.endc
.end
