* ------------------------------------------------------------------------------
* function.sp: whole amplifier into a sampling ADC front
* ------------------------------------------------------------------------------

.include ip/moobia.spice
.include benches/electrode.inc
.include benches/pins_tran.inc

* supply and bias
vdd   vdd 0 {vdd}
ibias ibias 0 1u

* electrodes, 1 mVpp differential on 50 mV offset
vsp sp 0 dc 25m  sin(25m 0.25m 40)
vsn sn 0 dc -25m sin(-25m -0.25m 40)
xep sp inp electrode
xen sn inn electrode

xdut vdd 0 inp inn out ibias moobia

* 4 kHz clocks, 20 ns edges, non-overlapping
vtrack  track_src  0 pulse(0 {vdd} 0.5u 20n 20n 124u 250u)
vtrackb trackb_src 0 pulse({vdd} 0 0.5u 20n 20n 124u 250u)
vreset  reset_src  0 pulse(0 {vdd} 125.5u 20n 20n 124u 250u)
rtrack  track_src  track  1k
rtrackb trackb_src trackb 1k
rreset  reset_src  reset  1k
vcm     cm_src 0 {vdd/2}
rcm     cm_src cm 1k

* sampler: transmission gate, reset switch, 2 pF
xsn out  track  sample 0   sg13_lv_nmos w=2u l=0.13u
xsp out  trackb sample vdd sg13_lv_pmos w=4u l=0.13u
xrs cm   reset  sample 0   sg13_lv_nmos w=2u l=0.13u
xadc sample adc_cap

.option reltol=1e-4 method=gear
.control
save sample
tran 1u 50m 0 5u

* sampled values before each track edge over one signal period, after one
* settling period
linearize v(sample)
let index = 0
while index < 100
  let point = 25000 + index * 250 + 124
  let when = time[point]
  let value = v(sample)[point]
  echo "$&when $&value" >> samples.txt
  let index = index + 1
end
.endc
.end
