Supply power at zero input
.include ../ip/asdm.spice
.include harness.spice

* supplies, ramped in 10 us; the flip-flop's own supply is not counted
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vff vff 0 {vddd}

vzero vzero 0 0
xmod vzero vdda vddd vff dout harness

.control
tran 20n 320u
wrdata dout.txt v(dout)
wrdata supply.txt i(vdda) i(vddd)
let threshold = v(vff)[0]/2
let vdda_level = v(vdda)[length(v(vdda))-1]
let vddd_level = v(vddd)[length(v(vddd))-1]
echo "threshold = $&threshold" > windows.txt
echo "start = 200e-6" >> windows.txt
echo "stop = 320e-6" >> windows.txt
echo "minimum = 6" >> windows.txt
echo "vdda = $&vdda_level" >> windows.txt
echo "vddd = $&vddd_level" >> windows.txt
.endc
.end
