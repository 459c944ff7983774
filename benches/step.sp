* ------------------------------------------------------------------------------
* step.sp: recovery from 20 mV electrode steps
* ------------------------------------------------------------------------------

.include ip/moobia.spice
.include benches/electrode.inc
.include benches/pins_tran.inc

* supply and bias
vdd   vdd 0 {vdd}
ibias ibias 0 1u

* electrodes, 10 us edges: inn steps up 20 mV at 0.5 s and back at 6.5 s,
* inp at 12.5 s and 18.5 s, then both by 50 mV at 24.5 s and back at 30.5 s
vsp sp 0 pwl(0 25m 12.5 25m 12.50001 45m 18.5 45m 18.50001 25m 24.5 25m 24.50001 75m 30.5 75m 30.50001 25m)
vsn sn 0 pwl(0 -25m 0.5 -25m 0.50001 -5m 6.5 -5m 6.50001 -25m 24.5 -25m 24.50001 25m 30.5 25m 30.50001 -25m)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4 method=gear
.control
save out
tran 1m 36.5 0 5m
meas tran out_rest find v(out) at=0.45
let deviation = abs(v(out) - out_rest)

* each edge: last time the output is 50 mV or more from rest
set worst = 0
foreach edge 0.5 6.5 12.5 18.5
  let settle_from = $edge + 5.8
  let settle_to = $edge + 6
  meas tran deviation_end max deviation from=$&settle_from to=$&settle_to
  if deviation_end > 0.05
    set recovery = 99
  else
    meas tran last_out when deviation=0.05 fall=last from=$edge to=$&settle_to
    let recovery = last_out - $edge
    set recovery = "$&recovery"
  end
  echo "recovery after $edge s: $recovery"
  if $recovery > $worst
    set worst = "$recovery"
  end
end
echo "recovery_s = $worst"

* common-mode step: largest distance of the output from rest
meas tran cm_max max deviation from=24.5 to=36.5
let cm_step_mv = cm_max * 1000
echo "cm_step_mv = $&cm_step_mv"
.endc
.end
