Modulation depth and free-running frequency
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

* supplies at their level from the start
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* one modulator, run from its operating point at 0, +75 and -75 mV in turn
* Each run starts from its own operating point (held_start.spice). The window holds at least four whole
* periods at 75 mV at slow, where the period is near 23 us with the power-down header's drop. The post
* prints how far the duty moved between its halves.
vin vin 0 0
xmod vin vdda vddd vff vddd dout harness iref0=5n

* trtol=1, because with the row benches' default a modulator with its OTA inputs swapped stopped at slow
* with "timestep too small" at node inp on an edge of dout.
.options trtol=1

.control
tran 100n 200u
wrdata dout_zero.txt v(dout)
alter vin dc = 75m
tran 100n 200u
wrdata dout_pos.txt v(dout)
alter vin dc = -75m
tran 100n 200u
wrdata dout_neg.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "zero_start = 70e-6" >> windows.txt
echo "zero_stop = 200e-6" >> windows.txt
echo "pos_start = 70e-6" >> windows.txt
echo "pos_stop = 200e-6" >> windows.txt
echo "neg_start = 70e-6" >> windows.txt
echo "neg_stop = 200e-6" >> windows.txt
.endc
.end
