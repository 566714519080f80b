Modulator at one DC input, for the model's comparison
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

* input, set by the model for each run
.param vin_dc=0

* supplies at their level from the start
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* one modulator from its operating point
* The window from 70 to 150 us holds two whole periods at 75 mV at slow, where the period is near 25 us.
vin vin 0 {vin_dc}
xmod vin vdda vddd vff vddd dout harness iref0=5n

.control
tran 100n 150u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
print threshold
.endc
.end
