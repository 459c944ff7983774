* ------------------------------------------------------------------------------
* loop.sp: loop gain with the ADC switch closed and open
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

* blocks, loop opened at the OTA output for AC only
xnet  vdd 0 inp inn sum_p sum_n out shifted vref vrefc ipr ipr input_network
xota  vdd 0 sum_p sum_n drive shifted vbp vbpc vbn vbnc        ota
xbias vdd 0 ibias vbp vbpc vbn vbnc ipr                        bias_mirror
xref  vdd 0 vbn vref vrefc                                     reference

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

.option reltol=1e-4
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
