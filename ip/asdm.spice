* Asynchronous sigma-delta modulator
.include enable.spice
.include biasmirror.spice
.include ota.spice
.include core.spice
.include levelshifter.spice

.subckt asdm inp inn iref en dout vdda vddd vss
xenable en enb iref iref_on vdda vdda_on vddd vss enable
xbias iref_on vbp vbn enb vdda_on vss biasmirror
xota inp inn p vbp enb vdda_on vss ota
xcore p y yb vbp vbn vdda_on vss core
xls y yb dout vbn enb vddd vss levelshifter

* estimated wire loads between blocks
* The core is drawn, so its own wiring comes with its extracted netlist. These are the routes outside it:
* P from the OTA output to the core, the bias lines to the OTA and the level shifter, and y and yb to the
* level shifter.
xwp p vss cparasitic c=10f
xwvbp vbp vss cparasitic c=30f
xwvbn vbn vss cparasitic c=30f
xwy y vss cparasitic c=10f
xwyb yb vss cparasitic c=10f
.ends asdm
