* ------------------------------------------------------------------------------
* thd.sp: distortion at 4 mVpp and 40 Hz
* ------------------------------------------------------------------------------

.include ip/moobia.spice
.include benches/electrode.inc
.include benches/pins_tran.inc

* supply and bias
vdd   vdd 0 {vdd}
ibias ibias 0 1u

* electrodes, 4 mVpp differential on 50 mV offset
vsp sp 0 dc 25m  sin(25m 1m 40)
vsn sn 0 dc -25m sin(-25m -1m 40)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4 method=gear
.control
set wr_singlescale
set wr_vecnames
save out xdut.xref.vmid
tran 50u 2 0 50u
wrdata waveform.txt v(out)

* The stacks rectify the swing, so the output mean settles with the
* high-pass time constant (0.25 s at the lowest corner). The mean shift is
* taken against the rest level after six of those.
meas tran out_rest find v(out) at=0
meas tran out_mean avg v(out) from=1.5 to=2
meas tran out_peak max v(out) from=1.95 to=2
meas tran vmid_end find v(xdut.xref.vmid) at=2
let offset_mv = (out_mean - vmid_end) * 1000
let peak_mv = (out_peak - vmid_end) * 1000
let mean_shift_mv = (out_mean - out_rest) * 1000
echo "offset_mv = $&offset_mv"
echo "peak_mv = $&peak_mv"
echo "mean_shift_mv = $&mean_shift_mv"
.endc
.end
