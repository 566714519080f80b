* Capacitor array
.subckt caparray p k vdda vss

* hysteresis capacitor
* C3 alone sets the 2 C3 VDDA / IREF part of the period, and INV1's delays and the wiring on its inner
* nets set the rest. One 4.2 um unit (about 25 fF) centres the extracted core's f0 between ss, 0.36 V,
* 0 C, where the delays are longest, and ff, 0.36 V, 70 C with best-case passives, where they are
* shortest.
xc3 k p cap_cmim w=4.2u l=4.2u

* integrating capacitors
* C1 = C2, so a supply step moves P by half of it. Eight units each give about 0.64 pF at P with C3,
* the OTA output and the wiring, which keeps H near 22 mV and P's swing inside the headroom at slow.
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
