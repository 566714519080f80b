Modulation depth and free-running frequency
.include ../ip/asdm.spice
.include harness.spice

* supplies at their level from the start
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vff vff 0 {vddd}

* one modulator, run from its operating point at 0, +75 and -75 mV in turn
* Each run starts with the OTA's nodes at their dc values for that input. While the operating point is
* found, P is held below the trip point at every corner, with y and dout given their low state as a first
* guess, and P is let go at the start. Left free, the operating point was often one of the oscillator's
* latched states, with the OTA's nodes far from where they run, and with P held near the trip point it
* often failed to converge, after which ngspice starts from a short transient that the posts refuse. The
* bias lines then settle to the oscillator's kicks with a time constant near 60 us, which leaves the duty
* within about 0.002 of its final value from 70 us on. The window holds at least four whole periods at
* 75 mV at slow, where the period is near 21 us. The post prints how far the duty moved between its halves.
.ic v(xmod.xdut.p)={0.2*vdd}
.nodeset v(xmod.xdut.y)=0 v(xmod.dout)=0
vin vin 0 0
xmod vin vdda vddd vff dout harness iref0=5n

.control
tran 100n 180u
wrdata dout_zero.txt v(dout)
alter vin dc = 75m
tran 100n 180u
wrdata dout_pos.txt v(dout)
alter vin dc = -75m
tran 100n 180u
wrdata dout_neg.txt v(dout)
let threshold = v(vff)[0]/2
echo "threshold = $&threshold" > windows.txt
echo "minimum = 4" >> windows.txt
echo "zero_start = 70e-6" >> windows.txt
echo "zero_stop = 180e-6" >> windows.txt
echo "pos_start = 70e-6" >> windows.txt
echo "pos_stop = 180e-6" >> windows.txt
echo "neg_start = 70e-6" >> windows.txt
echo "neg_stop = 180e-6" >> windows.txt
.endc
.end
