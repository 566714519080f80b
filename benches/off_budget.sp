Power-down current of each block
.include ../ip/enable.spice
.include ../ip/biasmirror.spice
.include ../ip/ota.spice
.include ../ip/core.spice
.include ../ip/levelshifter.spice

* supplies at their level and en low
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 0

* iref sunk from the pin as in the row benches
iref iref 0 5n
rref iref 0 1g
cref iref 0 0.2p

* inputs at the common mode through the bench's source impedance
vcm cm 0 0.2
rinp cm inp 100k
rinn cm inn 100k

* the modulator's blocks, each on its own sense sources
* The enable block's supplies are sensed where its header and inverter take them, every other block's
* vdda where it leaves the header, and every enb gate where it leaves the inverter.
venable_vddd vddd enable_vddd 0
xenable en enb_out iref iref_on vdda vdda_on enable_vddd 0 enable
vbias_on vdda_on bias_on 0
vbias_enb enb_out bias_enb 0
xbias iref_on vbp vbn bias_enb bias_on 0 biasmirror
vota_on vdda_on ota_on 0
vota_enb enb_out ota_enb 0
xota inp inn p vbp ota_enb ota_on 0 ota
vcore_on vdda_on core_on 0
xcore p y yb vbp vbn core_on 0 core
vls_vddd vddd ls_vddd 0
vls_enb enb_out ls_enb 0
xls y yb dout vbn ls_enb ls_vddd 0 levelshifter
xwire dout 0 cparasitic c=10f

.control
tran 100n 40u

* power of each block over the last 20 us, from the operating point
* Gate current into the enb lines is drawn from vddd through the inverter, so it is charged to the
* block whose gate takes it and taken off the enable block's share.
define late(current) mean(current[length(current)/2, length(current)-1])
let level_vdda = v(vdda)[0]
let level_vddd = v(vddd)[0]
let bias_nw = (level_vdda * late(i(vbias_on)) + level_vddd * late(i(vbias_enb))) * 1e9
let ota_nw = (level_vdda * late(i(vota_on)) + level_vddd * late(i(vota_enb))) * 1e9
let core_nw = level_vdda * late(i(vcore_on)) * 1e9
let levelshifter_nw = level_vddd * (late(i(vls_vddd)) + late(i(vls_enb))) * 1e9
let total_nw = -(level_vdda * late(i(vdda)) + level_vddd * late(i(vddd))) * 1e9
let enable_nw = total_nw - bias_nw - ota_nw - core_nw - levelshifter_nw
print enable_nw bias_nw ota_nw core_nw levelshifter_nw total_nw
.endc
.end
