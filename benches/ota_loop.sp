* ------------------------------------------------------------------------------
* ota_loop.sp: drawn OTA loop gain in the capacitor network
* ------------------------------------------------------------------------------

.include benches/electrode.inc
.include ip/bias_mirror.spice
.include ip/reference.spice

* supply and bias
vdd   vdd   0 {vdd}
ibias ibias 0 1u
xbias vdd 0 ibias vbp vbpc vbn vbnc ipr                 bias_mirror
xref  vdd 0 vbn vref vrefc                              reference

* The pseudo-resistor current is not used here and is sunk by a source.
vipr ipr 0 dc 0.6

* electrodes at rest
vsp sp 0 dc 25m
vsn sn 0 dc -25m
xep sp inp electrode
xen sn inn electrode

* ------------------------------------------------------------------------------
* Capacitor network
* ------------------------------------------------------------------------------

* four 5.005 pF input units per side, 200 fF feedback
xcinp1 inp   sum_p cap_cmim w=57.71u l=57.71u
xcinp2 inp   sum_p cap_cmim w=57.71u l=57.71u
xcinp3 inp   sum_p cap_cmim w=57.71u l=57.71u
xcinp4 inp   sum_p cap_cmim w=57.71u l=57.71u
xcinn1 inn   sum_n cap_cmim w=57.71u l=57.71u
xcinn2 inn   sum_n cap_cmim w=57.71u l=57.71u
xcinn3 inn   sum_n cap_cmim w=57.71u l=57.71u
xcinn4 inn   sum_n cap_cmim w=57.71u l=57.71u
xcfn   out   sum_n cap_cmim w=11.5u  l=11.5u
xcfp   sum_p 0     cap_cmim w=11.5u  l=11.5u

* The summing nodes take their DC level through 10 TOhm in place of the
* pseudo-resistors, far above the impedance of the capacitors at crossover.
rdcn sum_n shifted 1e13
rdcp sum_p vref    1e13

* ------------------------------------------------------------------------------
* OTA, loop opened at its output for AC only
* ------------------------------------------------------------------------------

xota  vdd 0 sum_p sum_n drive shifted vbp vbpc vbn vbnc ota

* Tian probe: series voltage, then shunt current
vprobe drive out dc 0 ac 0
iprobe 0     out dc 0 ac 0

* ADC sampler held tracking, then holding with the capacitor reset
vtrack  track  vdd dc 0
vtrackb trackb 0   dc 0
vreset  reset  0   dc 0
vcm     cm     0   {vdd/2}
xsn out track  sample 0   sg13_lv_nmos w=2u l=0.13u
xsp out trackb sample vdd sg13_lv_pmos w=4u l=0.13u
xrs cm  reset  sample 0   sg13_lv_nmos w=2u l=0.13u
xadc sample adc_cap

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let low = -supply
set supply_v = "$&supply"
set low_v = "$&low"

* switch closed: voltage run, then current run
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1e8
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_closed_voltage.txt i_re i_im

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1e8
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
let v_re = real(v(out))
let v_im = imag(v(out))
wrdata loop_closed_current.txt i_re i_im v_re v_im

* switch open
alter vtrack  dc = $low_v
alter vtrackb dc = $supply_v
alter vreset  dc = $supply_v

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1e8
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_open_voltage.txt i_re i_im

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1e8
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
let v_re = real(v(out))
let v_im = imag(v(out))
wrdata loop_open_current.txt i_re i_im v_re v_im
.endc
.end
