* ------------------------------------------------------------------------------
* booster_schematic.spice: two regulated cascodes for the cut tests
* ------------------------------------------------------------------------------

.subckt ota vdd vss out vbp vbn cn pgate loadp
xmp   cp  loadp vss vss sg13_lv_nmos w=60u  l=15u ng=6    $ mirror
xcp   out bn    cp  vss sg13_lv_nmos w=20u  l=5u  ng=8    $ regulated cascode
xbnt  bnt vbp   vdd vdd sg13_lv_pmos w=1.6u l=4u  ng=1
xbnm  bn  cp    bnt vdd sg13_lv_pmos w=4u   l=2u  ng=1
xbnr  bnd cn    bnt vdd sg13_lv_pmos w=4u   l=2u  ng=1
xbnld bnd bnd   vss vss sg13_lv_nmos w=1u   l=4u  ng=1
xbnlo bn  bnd   vss vss sg13_lv_nmos w=1u   l=4u  ng=1

xpo   poc pgate vdd vdd sg13_lv_pmos w=160u l=10u ng=16
xpoc  out bp    poc vdd sg13_lv_pmos w=20u  l=2u  ng=2    $ regulated cascode
xbp   bp  poc   vdd vdd sg13_lv_pmos w=50u  l=1u  ng=5
xbpl  bp  vbn   vss vss sg13_lv_nmos w=1u   l=10u ng=1

xcout out vss cap_cmim w=44.7u l=44.7u
.ends ota
