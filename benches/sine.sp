Sine response at 50 mVpp
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

* supplies at their level from the start
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* 50 mVpp differential at 2 kHz, about 40 output periods to the cycle
* The run starts from its operating point (held_start.spice), and one whole cycle is decoded from 250 us
* on, after the bias lines have settled and the OTA's response to the sine's start has died away. Any
* drift left in the cycle counts against the SNDR.
vin vin 0 sin(0 25m 2k)
xmod vin vdda vddd vff vddd dout harness iref0=5n

.control
tran 100n 750u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > stimulus.txt
echo "frequency = 2000" >> stimulus.txt
echo "start = 250e-6" >> stimulus.txt
echo "stop = 750e-6" >> stimulus.txt
.endc
.end
