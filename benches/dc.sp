Modulation depth and free-running frequency
.include ../ip/asdm.spice
.include harness.spice

.param vdiff = 75m

* supplies, ramped in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

* one modulator per input level
vneg vneg 0 {-vdiff}
vzero vzero 0 0
vpos vpos 0 {vdiff}
xneg vneg vdda vddd vff dout_neg harness
xzero vzero vdda vddd vff dout_zero harness
xpos vpos vdda vddd vff dout_pos harness

.control
tran 20n 300u
wrdata dout_neg.txt v(dout_neg)
wrdata dout_zero.txt v(dout_zero)
wrdata dout_pos.txt v(dout_pos)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "start = 180e-6" >> windows.txt
echo "stop = 300e-6" >> windows.txt
echo "minimum = 6" >> windows.txt
.endc
.end
