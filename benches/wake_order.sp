Start-up with en and vddd up before vdda
.include ../ip/asdm.spice
.include harness.spice

* vddd and en ramped from 0 in 10 us, then vdda from 10 us
* Held at full level from the start, vddd left the level shifter's state to the operating point, which
* did not converge with vdda at 0 V, and with 10 us between the ramps the run at fast stopped in that gap.
vdda vdda 0 pwl(0 0 10u 0 20u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

vzero vzero 0 0
xmod vzero vdda vddd vff vddd dout harness

.control
tran 100n 350u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "ramp_at = 10e-6" >> windows.txt
echo "settled_start = 270e-6" >> windows.txt
echo "settled_stop = 350e-6" >> windows.txt
echo "minimum = 4" >> windows.txt
.endc
.end
