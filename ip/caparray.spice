* Capacitor array
.subckt caparray p k vdda vss

* hysteresis capacitor
* One 4.7 um unit (34 fF) gives H of about 21 mV at 0.4 V. INV1's delay adds a similar overshoot at P's
* slope of 9 mV/us, so H and the overshoot together set f0.
xc3 k p cap_cmim w=4.7u l=4.7u

* integrating capacitors
* C1 = C2, so a supply step moves P by half of it. Eight units each give about 0.64 pF at P with C3,
* the OTA output and the wiring, which holds f0 near 110 kHz at fast.
xc1a vdda p cap_cmim w=4.7u l=4.7u
xc1b vdda p cap_cmim w=4.7u l=4.7u
xc1c vdda p cap_cmim w=4.7u l=4.7u
xc1d vdda p cap_cmim w=4.7u l=4.7u
xc1e vdda p cap_cmim w=4.7u l=4.7u
xc1f vdda p cap_cmim w=4.7u l=4.7u
xc1g vdda p cap_cmim w=4.7u l=4.7u
xc1h vdda p cap_cmim w=4.7u l=4.7u
xc2a p vss cap_cmim w=4.7u l=4.7u
xc2b p vss cap_cmim w=4.7u l=4.7u
xc2c p vss cap_cmim w=4.7u l=4.7u
xc2d p vss cap_cmim w=4.7u l=4.7u
xc2e p vss cap_cmim w=4.7u l=4.7u
xc2f p vss cap_cmim w=4.7u l=4.7u
xc2g p vss cap_cmim w=4.7u l=4.7u
xc2h p vss cap_cmim w=4.7u l=4.7u
.ends caparray
