* Held start for the power-down bench
* While the operating point is found, the analog supply behind the power-down header is held at 0 V and
* let go at the start. Found free, that supply sits within a few mV of 0 V on leakage alone at ss and
* 0 C, and the operating point there fell back on the transient start whenever the netlist changed a
* little (the planted faults among them). Let go, it stays within about 1 mV of 0 V over the run, and the
* off power moved by under 2 % against a free operating point.
.ic v(xmod.xdut.vdda_on)=0
