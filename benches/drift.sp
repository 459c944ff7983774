* ------------------------------------------------------------------------------
* drift.sp: output under a drifting electrode offset
* ------------------------------------------------------------------------------

.include ip/moobia.spice
.include benches/electrode.inc
.include benches/pins_tran.inc

* supply and bias
vdd   vdd 0 {vdd}
ibias ibias 0 1u

* Each electrode drifts 50 mV at 5 mV/s, up and then back, with 30 s held
* after every ramp: inn rises at 1 s and falls at 41 s, inp at 81 s and 121 s.
vsp sp 0 pwl(0 25m  81 25m  91 75m  121 75m  131 25m  161 25m)
vsn sn 0 pwl(0 -25m 1 -25m  11 25m  41 25m   51 -25m  161 -25m)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia
xadc out adc_cap

.option reltol=1e-4 method=gear
.control
save out xdut.sum_p xdut.vref xdut.xota.tail vdd
tran 10m 161 0 10m
meas tran out_rest find v(out) at=0.9
let excursion = abs(v(out) - out_rest)
let common = abs(v(xdut.sum_p) - v(xdut.vref))
let tail = v(vdd) - v(xdut.xota.tail)

* each case: ramp start and name
set worst = 0
set names = ( inn_rising inn_falling inp_rising inp_falling )
set index = 1
foreach start 1 41 81 121
  let stop = $start + 40
  meas tran case_max max excursion from=$start to=$&stop
  let case_mv = case_max * 1000
  echo "$names[$index]_mv = $&case_mv"
  let index = $index + 1
  set index = "$&index"
end
meas tran excursion_max max excursion from=1 to=161
meas tran common_max max common from=1 to=161
meas tran tail_min min tail from=1 to=161
let excursion_mv = excursion_max * 1000
let sum_p_mv = common_max * 1000
echo "excursion_mv = $&excursion_mv"
echo "sum_p_mv = $&sum_p_mv"
echo "tail_min_v = $&tail_min"
.endc
.end
