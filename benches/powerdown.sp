Power-down current
.include ../ip/asdm.spice
.include harness.spice
.include held_off.spice

* supplies at their level, the flip-flop's own supply not counted
vdda vdda 0 pwl(0 {vdd} 1u {vdd})
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* en held low, iref still sunk from the pin
ven en 0 0
vzero vzero 0 0
xmod vzero vdda vddd vff en dout harness iref0=5n

.control

* steady off, from the operating point
tran 100n 40u
wrdata off.txt i(vdda) i(vddd)
wrdata off_dout.txt v(dout)
let threshold = v(vff)[0]/2
let vdda_level = v(vdda)[0]
let vddd_level = v(vddd)[0]
set threshold = $&threshold
set vdda_level = $&vdda_level
set vddd_level = $&vddd_level
meas tran off_rail max v(xmod.xdut.vdda_on) from=20u to=40u
let off_rail_mv = off_rail * 1000
print off_rail_mv

* vdda ramped from 0 with en low
* The ramp starts at 10 us and takes 10 us, as in the start-up bench.
let ramp = vector(6)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 10u
let ramp[3] = 0
let ramp[4] = 20u
let ramp[5] = $vdda_level
alter @vdda[pwl] = ramp
tran 100n 80u
wrdata ramp.txt i(vdda) i(vddd)
wrdata ramp_dout.txt v(dout)
meas tran ramp_rail max v(xmod.xdut.vdda_on)
meas tran ramp_vbp max v(xmod.xdut.vbp)
let ramp_rail_mv = ramp_rail * 1000
let ramp_vbp_mv = ramp_vbp * 1000
print ramp_rail_mv ramp_vbp_mv

echo "threshold = $threshold" > windows.txt
echo "vdda = $vdda_level" >> windows.txt
echo "vddd = $vddd_level" >> windows.txt
echo "off_start = 20e-6" >> windows.txt
echo "off_stop = 40e-6" >> windows.txt
echo "ramp_start = 10e-6" >> windows.txt
echo "ramp_settled = 60e-6" >> windows.txt
echo "ramp_stop = 80e-6" >> windows.txt
.endc
.end
