* ------------------------------------------------------------------------------
* ota.spice: current-mirror OTA with level shifter
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn out shifted vbp vbpc vbn vbnc

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* tail, four units of the vbp diode
xtail1 tail vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2   $ gm/ID 18, 1 uA
xtail2 tail vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2   $ gm/ID 18, 1 uA
xtail3 tail vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2   $ gm/ID 18, 1 uA
xtail4 tail vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2   $ gm/ID 18, 1 uA

* Thick oxide keeps the gate current far below the pseudo-resistor current.
* The well sits on tail to remove the body effect from the source-gate voltage.
* The pair runs at gm/ID 24 rather than 20 to keep the source-gate voltage
* within 0.66 V at ss, 0 C and the mirror noise within budget.
xinp1 loadp inp tail tail sg13_hv_pmos w=250u l=2u ng=10   $ gm/ID 24, 1 uA, 500 um2 for flicker
xinp2 loadp inp tail tail sg13_hv_pmos w=250u l=2u ng=10   $ gm/ID 24, 1 uA, 500 um2 for flicker
xinn1 loadn inn tail tail sg13_hv_pmos w=250u l=2u ng=10   $ gm/ID 24, 1 uA, 500 um2 for flicker
xinn2 loadn inn tail tail sg13_hv_pmos w=250u l=2u ng=10   $ gm/ID 24, 1 uA, 500 um2 for flicker

* ------------------------------------------------------------------------------
* NMOS loads and output mirrors
* ------------------------------------------------------------------------------

* Every load and mirror is a 60 um long stack (stack gm/ID 15) to keep its
* flicker low. Only the top device of a stack is saturated.
xlp1 loadp loadp lp1 vss sg13_lv_nmos w=60u l=15u ng=6   $ gm/ID 22, 2 uA, load diode
xlp2 lp1   loadp lp2 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, load stack
xlp3 lp2   loadp lp3 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, load stack
xlp4 lp3   loadp vss vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, load stack

xln1 loadn loadn ln1 vss sg13_lv_nmos w=60u l=15u ng=6   $ gm/ID 22, 2 uA, load diode
xln2 ln1   loadn ln2 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, load stack
xln3 ln2   loadn ln3 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, load stack
xln4 ln3   loadn vss vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, load stack

* sink into out
xmp1 cp   loadp mp1 vss sg13_lv_nmos w=60u l=15u ng=6   $ gm/ID 22, 2 uA, 1:1 mirror
xmp2 mp1  loadp mp2 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, mirror stack
xmp3 mp2  loadp mp3 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, mirror stack
xmp4 mp3  loadp vss vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, mirror stack
xcp  out  bn    cp  vss sg13_lv_nmos w=20u l=5u  ng=8   $ gm/ID 22, 2 uA, regulated cascode

* sink into the PMOS mirror
xmn1 cn   loadn mn1 vss sg13_lv_nmos w=60u l=15u ng=6   $ gm/ID 22, 2 uA, 1:1 mirror
xmn2 mn1  loadn mn2 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, mirror stack
xmn3 mn2  loadn mn3 vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, mirror stack
xmn4 mn3  loadn vss vss sg13_lv_nmos w=60u l=15u ng=6   $ 2 uA, mirror stack
xcn  pgate vbnc cn  vss sg13_lv_nmos w=20u l=5u  ng=8   $ gm/ID 22, 2 uA, cascode

* The thin-oxide NMOS reaches a gm/gds of only 35 to 70, so a plain cascode
* gives about 70 dB at vmid - 0.2 V, ss, 70 C. The output cascode is therefore
* regulated, and its booster holds cp at cn so that both mirrors match.
xbnt  bnt vbp vdd vdd sg13_lv_pmos w=1.6u l=4u ng=1   $ gm/ID 18, 0.1 uA, booster tail
xbnm  bn  cp  bnt vdd sg13_lv_pmos w=4u   l=2u ng=1   $ gm/ID 29, 0.05 uA, booster pair
xbnr  bnd cn  bnt vdd sg13_lv_pmos w=4u   l=2u ng=1   $ gm/ID 29, 0.05 uA, booster pair
xbnld bnd bnd vss vss sg13_lv_nmos w=1u   l=4u ng=1   $ gm/ID 26, 0.05 uA, booster load
xbnlo bn  bnd vss vss sg13_lv_nmos w=1u   l=4u ng=1   $ gm/ID 26, 0.05 uA, booster load

* ------------------------------------------------------------------------------
* PMOS output mirror
* ------------------------------------------------------------------------------

* 30 um stacks (stack gm/ID 16), diode taken at the cascode drain
xpd1 pd1   pgate vdd vdd sg13_lv_pmos w=160u l=10u ng=16   $ 2 uA, mirror stack
xpd2 pd2   pgate pd1 vdd sg13_lv_pmos w=160u l=10u ng=16   $ 2 uA, mirror stack
xpd3 pdc   pgate pd2 vdd sg13_lv_pmos w=160u l=10u ng=16   $ gm/ID 20, 2 uA, mirror diode
xpdc pgate vbpc  pdc vdd sg13_lv_pmos w=20u  l=2u  ng=2    $ gm/ID 20, 2 uA, cascode

xpo1 po1   pgate vdd vdd sg13_lv_pmos w=160u l=10u ng=16   $ 2 uA, mirror stack
xpo2 po2   pgate po1 vdd sg13_lv_pmos w=160u l=10u ng=16   $ 2 uA, mirror stack
xpo3 poc   pgate po2 vdd sg13_lv_pmos w=160u l=10u ng=16   $ gm/ID 20, 2 uA, 1:1 mirror
xpoc out   bp    poc vdd sg13_lv_pmos w=20u  l=2u  ng=2    $ gm/ID 20, 2 uA, regulated cascode

* A differential booster does not fit near vdd at 1.08 V, so this one is a
* single device. It holds poc one source-gate voltage below vdd, which leaves
* the stack short of headroom at ff, 70 C (about 1.7 mV of offset there).
xbp  bp poc vdd vdd sg13_lv_pmos w=50u l=1u  ng=5   $ gm/ID 31, 0.1 uA, booster
xbpl bp vbn vss vss sg13_lv_nmos w=1u  l=10u ng=1   $ 0.1 uA, vbn unit, booster load

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------

* Both devices must match the shifter in the reference block.
xfol  vdd     out shifted vss sg13_lv_nmos w=0.5u l=20u ng=1   $ gm/ID 11, 0.1 uA, follower
xsink shifted vbn vss     vss sg13_lv_nmos w=1u   l=10u ng=1   $ gm/ID 18, 0.1 uA, vbn unit

* ------------------------------------------------------------------------------
* Output capacitor
* ------------------------------------------------------------------------------

* Sized for phase margin with the ADC switch open.
xcout out vss cap_cmim w=44.7u l=44.7u   $ 3.0 pF

.ends ota
