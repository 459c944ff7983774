* ------------------------------------------------------------------------------
* reference.spice: mid-rail divider and level shifter
* ------------------------------------------------------------------------------

.subckt reference vdd vss vbn vref vrefc

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* eight equal rhigh segments, 300 kOhm each, 2.4 MOhm and 0.5 uA at 1.2 V
xrdiv1 vdd  nd1  vss rhigh w=0.5u l=93u
xrdiv2 nd1  nd2  vss rhigh w=0.5u l=93u
xrdiv3 nd2  nd3  vss rhigh w=0.5u l=93u
xrdiv4 nd3  vmid vss rhigh w=0.5u l=93u
xrdiv5 vmid nd5  vss rhigh w=0.5u l=93u
xrdiv6 nd5  nd6  vss rhigh w=0.5u l=93u
xrdiv7 nd6  nd7  vss rhigh w=0.5u l=93u
xrdiv8 nd7  vss  vss rhigh w=0.5u l=93u

* tap filter, 3 pF against the 600 kOhm source resistance of the tap
xcmid vmid vss cap_cmim w=44.7u l=44.7u

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------

* follower and sink are copies of the ones in the OTA, so the two shifts cancel
xmfollow vdd  vmid vref vss sg13_lv_nmos w=0.5u l=20u ng=1  $ gm/ID 11, 0.1 uA, follower
xmsink   vref vbn  vss  vss sg13_lv_nmos w=1u   l=10u ng=1  $ gm/ID 18, 0.1 uA, vbn unit

* Third copy for the low end of the pseudo-resistor tap. vref is the replica's
* source, so the tap's 40 Hz current must not flow into it.
xcfollow vdd   vmid vrefc vss sg13_lv_nmos w=0.5u l=20u ng=1  $ gm/ID 11, 0.1 uA, follower
xcsink   vrefc vbn  vss   vss sg13_lv_nmos w=1u   l=10u ng=1  $ gm/ID 18, 0.1 uA, vbn unit

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

xcpref  vref  vss cparasitic c=10f
xcprefc vrefc vss cparasitic c=10f

.ends reference
