Supply power at zero input
.include ../ip/asdm.spice
.include harness.spice
.include held_start.spice

* supplies at their level from the start; the flip-flop's own supply is not counted
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* zero input, from the operating point (held_start.spice)
vzero vzero 0 0
xmod vzero vdda vddd vff vddd dout harness iref0=5n

.control
tran 100n 150u
wrdata dout.txt v(dout)
wrdata supply.txt i(vdda) i(vddd)
let threshold = v(vff)[0]/2
let vdda_level = v(vdda)[length(v(vdda))-1]
let vddd_level = v(vddd)[length(v(vddd))-1]
echo "threshold = $&threshold" > windows.txt
echo "start = 70e-6" >> windows.txt
echo "stop = 150e-6" >> windows.txt
echo "minimum = 5" >> windows.txt
echo "vdda = $&vdda_level" >> windows.txt
echo "vddd = $&vddd_level" >> windows.txt
.endc
.end
