Modulation depth and free-running frequency
.include ../ip/asdm.spice
.include harness.spice

.param vdiff = 75m

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* one modulator, the input stepped from 0 to +75 mV to -75 mV
* Three modulators in one deck shared every time step of all three, so a single one stepped through the
* levels runs several times faster. The OTA's mirror nodes settle io to 0.1 nA about 220 us after power-up
* and within 150 us of an input step, so each window starts there; the post prints how far the duty moved
* between the halves of each window.
vin vin 0 pwl(0 0 330u 0 331u {vdiff} 570u {vdiff} 571u {-vdiff})
xmod vin vdda vddd vff dout harness

.control
tran 20n 810u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 5" >> windows.txt
echo "zero_start = 240e-6" >> windows.txt
echo "zero_stop = 330e-6" >> windows.txt
echo "pos_start = 480e-6" >> windows.txt
echo "pos_stop = 570e-6" >> windows.txt
echo "neg_start = 720e-6" >> windows.txt
echo "neg_stop = 810e-6" >> windows.txt
.endc
.end
