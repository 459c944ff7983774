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
.param side_peak=1m
vsp sp 0 dc 25m  sin(25m {side_peak} 40)
vsn sn 0 dc -25m sin(-25m {-side_peak} 40)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4 method=gear
.control
set wr_singlescale
set wr_vecnames

* Once the pins open, the stacks' leakage drops settle with the high-pass
* time constant and move the output by themselves. The rest is therefore
* this deck without signal, over the same window and at the same step: the
* output level of either run moves by up to 1 mV with the step, their
* difference by 0.03 mV. reset drops the save list, so each run saves after
* its reset.
alterparam side_peak=0
reset
save out
tran 100u 2 0 100u
meas tran rest_start find v(out) at=0
meas tran rest_mean avg v(out) from=1.5 to=2
let rest_drift_mv = (rest_mean - rest_start) * 1000
echo "rest_drift_mv = $&rest_drift_mv"
set rest_plot = $curplot

* with signal
alterparam side_peak=1m
reset
save out xdut.xref.vmid
tran 100u 2 0 100u
wrdata waveform.txt v(out)

* The stacks rectify the swing, so the output mean settles with the
* high-pass time constant (0.25 s at the lowest corner) and is taken after
* six of those.
meas tran out_mean avg v(out) from=1.5 to=2
meas tran out_peak max v(out) from=1.95 to=2
meas tran vmid_end find v(xdut.xref.vmid) at=2
let offset_mv = (out_mean - vmid_end) * 1000
let peak_mv = (out_peak - vmid_end) * 1000
echo "offset_mv = $&offset_mv"
echo "peak_mv = $&peak_mv"
let mean_shift_mv = (out_mean - {$rest_plot}.rest_mean) * 1000
echo "mean_shift_mv = $&mean_shift_mv"
.endc
.end
