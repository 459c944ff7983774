* ------------------------------------------------------------------------------
* ac.sp: closed-loop gain and corner frequencies
* ------------------------------------------------------------------------------

.include ip/moobia.spice
.include benches/electrode.inc
.include benches/pins_ac.inc

* supply and bias
vdd   vdd 0 {vdd}
ibias ibias 0 1u

* electrodes, 50 mV differential offset
vsp sp 0 dc 25m  ac 0.5
vsn sn 0 dc -25m ac 0.5 180
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4
.control

* corners against the 40 Hz gain
set wr_singlescale
set wr_vecnames
ac dec 20 1e-9 1e6
let gain = vdb(out)
let phase = 180 / pi * ph(out)
wrdata gain.txt gain phase
meas ac gain_at_40 find gain at=40
let edge = gain_at_40 - 3
meas ac hp_edge when gain=edge rise=1
meas ac lp_edge when gain=edge fall=last
meas ac gain_peak max gain
let peaking = gain_peak - gain_at_40
echo "gain_db = $&gain_at_40"
echo "hp_hz = $&hp_edge"
echo "lp_hz = $&lp_edge"
echo "peaking_db = $&peaking"
.endc
.end
