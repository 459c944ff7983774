* ------------------------------------------------------------------------------
* power_up.sp: settling of the output after the supply ramps
* ------------------------------------------------------------------------------

.include ip/moobia.spice
.include benches/electrode.inc

* supply ramps from zero in 100 us, then the bias source, 100 MOhm and 1 pF
vdd   vdd 0 pwl(0 0 100u {vdd})
ibias ibias 0 pwl(0 0 100u 0 200u 1u)
rbias ibias 0 100meg
cbias ibias 0 1p

* electrodes, 50 mV differential offset
vsp sp 0 dc 25m
vsn sn 0 dc -25m
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

* Every node starts at 0 V and no stack node is pinned.
* Steps are first order and at most 1 ms long. With the OSDI models ngspice
* retries a rejected step from the failed Newton iterate, so one divergent
* step fills the solution with NaN and ends the run.
.option reltol=1e-4 method=gear maxord=1
.control
save out xdut.xref.vmid xdut.sum_p xdut.vref
tran 1m 60 0 1m uic
let error = abs(v(out) - v(xdut.xref.vmid))
meas tran error_end max error from=59 to=60
if error_end > 0.05
  let settle_s = 99
else
  meas tran last_out when error=0.05 fall=last
  let settle_s = last_out
end
meas tran sum_p_end find v(xdut.sum_p) at=60
meas tran vref_end find v(xdut.vref) at=60
let sum_p_mv = (sum_p_end - vref_end) * 1000
let error_mv = error_end * 1000
echo "settle_s = $&settle_s"
echo "error_end_mv = $&error_mv"
echo "sum_p_end_mv = $&sum_p_mv"
.endc
.end
