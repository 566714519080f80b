Sine response at 50 mVpp
.include ../ip/asdm.spice
.include harness.spice

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* 50 mVpp differential at 2 kHz, about 40 output periods to the cycle
* The cycle is 2 kHz rather than lower to keep this bench, run at three corners, within CI's time.
* One whole cycle is decoded from 350 us, after the OTA's mirror nodes have settled from power-up. Any
* drift left in the cycle is not sinusoidal and counts against the SNDR.
vin vin 0 sin(0 25m 2k)
xmod vin vdda vddd vff dout harness

.control
tran 20n 0.85m
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > stimulus.txt
echo "frequency = 2000" >> stimulus.txt
echo "start = 350e-6" >> stimulus.txt
echo "stop = 850e-6" >> stimulus.txt
.endc
.end
