* ------------------------------------------------------------------------------
* replica.sp: loop gain of the pseudo-resistor replica loop
* ------------------------------------------------------------------------------

.include benches/electrode.inc
.include benches/pins_ac_blocks.inc

* supply and bias
vdd   vdd   0 {vdd}
ibias ibias 0 1u

* electrodes at rest
vsp sp 0 dc 25m
vsn sn 0 dc -25m
xep sp inp electrode
xen sn inn electrode

* blocks, replica loop opened between ipr and ctl for AC only
xnet  vdd 0 inp inn sum_p sum_n out shifted vref vrefc ipr ctl input_network
xota  vdd 0 sum_p sum_n out shifted vbp vbpc vbn vbnc          ota
xbias vdd 0 ibias vbp vbpc vbn vbnc ipr                        bias_mirror
xref  vdd 0 vbn vref vrefc                                     reference
xadc  out adc_cap

* 1e30 H closes the loop in the operating point, 1e6 F injects above it
lbreak ipr ctl 1e30
cinject ctl inject 1e6
vinject inject 0 dc 0 ac 1

.option reltol=1e-4
.control
op
ac dec 20 0.01 1e6
let loop_gain = -v(ipr) / v(ctl)
let magnitude = abs(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac unity_hz when magnitude=1 fall=1
meas ac unity_phase find phase when magnitude=1 fall=1
meas ac low_gain find magnitude at=0.01
let pm_deg = 180 + unity_phase
let gain_db = 20 * log10(low_gain)
echo "pm_deg = $&pm_deg"
echo "unity_hz = $&unity_hz"
echo "gain_db = $&gain_db"
.endc
.end
