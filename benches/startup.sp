Start-up from a supply ramp
.include ../ip/asdm.spice
.include harness.spice

* both supplies ramped from 0 in 10 us, starting at t = 0
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

vzero vzero 0 0
xmod vzero vdda vddd vff vddd dout harness

* A 50 ns step and trtol=1, as in the wake benches, because at slow the row benches' settings stopped
* with "timestep too small" at node inp on an edge of y during the kick.
.options trtol=1
.control
tran 50n 340u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "settled_start = 260e-6" >> windows.txt
echo "settled_stop = 340e-6" >> windows.txt
echo "minimum = 4" >> windows.txt
.endc
.end
