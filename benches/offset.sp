Input-referred offset of one mismatch sample
.include ../ip/asdm.spice
.include harness.spice

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* zero input, then 25 mV for the gain of the same sample
vin vin 0 pwl(0 0 260u 0 261u 25m)
xmod vin vdda vddd vff dout harness

.control
tran 20n 440u
wrdata dout.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 5" >> windows.txt
echo "step = 25e-3" >> windows.txt
echo "zero_start = 180e-6" >> windows.txt
echo "zero_stop = 260e-6" >> windows.txt
echo "step_start = 360e-6" >> windows.txt
echo "step_stop = 440e-6" >> windows.txt
.endc
.end
