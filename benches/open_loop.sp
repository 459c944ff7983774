* ------------------------------------------------------------------------------
* open_loop.sp: OTA open-loop gain over the output swing
* ------------------------------------------------------------------------------

* supply and bias
vdd   vdd   0 {vdd}
ibias ibias 0 1u

* The reference current of the bias mirror is not used here and returns to vdd.
xbias vdd 0 ibias vbp vbpc vbn vbnc vdd               bias_mirror
xref  vdd 0 vbn vref vrefc                            reference

* output servoed to vmid + delta below 1 mHz
xota  vdd 0 vref open_n out shifted vbp vbpc vbn vbnc ota
xadc  out adc_cap
vdelta delta 0 0
bservo servo 0 v = v(out) - v(xref.vmid) + v(vref) - v(delta)
lservo servo open_n 1e9
cdrive drive open_n 1
vdrive drive 0 dc 0 ac 1

.include benches/electrode.inc

.option reltol=1e-4
.control

* gain at 1 Hz, output from vmid - 0.2 V to vmid + 0.2 V
set worst = 1000
foreach delta -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2
  alter vdelta dc = $delta
  ac lin 1 1 1
  let gain = db(v(out) / v(open_n))
  if gain < $worst
    set worst = "$&gain"
  end
  if $delta = 0
    set rest = "$&gain"
  end
end
echo "gain_db = $rest"
echo "gain_min_db = $worst"
.endc
.end
