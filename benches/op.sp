* ------------------------------------------------------------------------------
* op.sp: operating point of the closed loop
* ------------------------------------------------------------------------------

.include benches/electrode.inc
.include benches/pins_ac_blocks.inc

* supply and bias
vdd    vdd    0 {vdd}
ibias  ibias  0 1u

* closed loop, ammeters at the pair's gates and the output
vsp sp 0 dc 25m
vsn sn 0 dc -25m
xep sp inp electrode
xen sn inn electrode
xnet  vdd 0 inp inn sum_p sum_n out shifted vref vrefc ipr ipr input_network
vgp   sum_p gate_p 0
vgn   sum_n gate_n 0
xota  vdd 0 gate_p gate_n ota_out shifted vbp vbpc vbn vbnc    ota
vload ota_out out 0
xbias vdd 0 ibias vbp vbpc vbn vbnc ipr_feed                   bias_mirror
vipr  ipr_feed ipr 0
xref  vdd 0 vbn vref vrefc                                     reference
xadc  out adc_cap

.option reltol=1e-4
.control
op
let sum_p_fa    = i(lpin_sum_p) * 1e15
let sum_n_fa    = i(lpin_sum_n) * 1e15
let offset_mv   = (v(sum_n) - v(sum_p)) * 1000
let out_mv      = (v(out) - v(xref.vmid)) * 1000
let vshift_v    = v(xref.vmid) - v(vref)
let vmid_ratio  = v(xref.vmid) / v(vdd)
let tail_vsd_v  = v(vdd) - v(xota.tail)
let gate_p_pa   = i(vgp) * 1e12
let gate_n_pa   = i(vgn) * 1e12
let out_load_pa = i(vload) * 1e12
let ipr_pa = i(vipr) * 1e12
echo "sum_p_fa = $&sum_p_fa"
echo "sum_n_fa = $&sum_n_fa"
echo "offset_mv = $&offset_mv"
echo "out_mv = $&out_mv"
echo "vshift_v = $&vshift_v"
echo "vmid_ratio = $&vmid_ratio"
echo "tail_vsd_v = $&tail_vsd_v"
echo "gate_p_pa = $&gate_p_pa"
echo "gate_n_pa = $&gate_n_pa"
echo "out_load_pa = $&out_load_pa"
echo "ipr_pa = $&ipr_pa"

.endc

.include benches/leakage_op.inc
.end
