* ------------------------------------------------------------------------------
* electrode.inc: skin electrode and ADC sampling capacitor
* ------------------------------------------------------------------------------

.subckt electrode body pad
relectrode body pad 51k
celectrode body pad 47n
.ends electrode

* The behavioural model's fitted input noise already holds the electrodes'.
.subckt electrode_quiet body pad
relectrode body pad 51k noisy=0
celectrode body pad 47n
.ends electrode_quiet

* 36.5 um square cap_cmim, 2.0 pF
.subckt adc_cap top
xcadc top 0 cap_cmim w=36.5u l=36.5u
.ends adc_cap
