* Oscillator core
.include oscillator.spice
.include caparray.spice

.subckt core p y yb vbp vbn vdda vss
xosc p k y yb vbp vbn vdda vss oscillator
xcap p k vdda vss caparray
.ends core
