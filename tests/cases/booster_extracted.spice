* ota, fingers and wire capacitances as Magic writes them, for the cut tests
.subckt ota vdd vss out vbp vbn cn pgate loadp
X0 cp loadp vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=30u l=15u pre_layout=0
X1 vss loadp cp vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=30u l=15u pre_layout=0
X2 cp bn out vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X3 out bn cp vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X4 cp bn out vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X5 out bn cp vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X6 cp bn out vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X7 out bn cp vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X8 cp bn out vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X9 out bn cp vss sg13_lv_nmos ad=0.475p pd=2.88u
+ as=0.475p ps=2.88u w=2.5u l=5u pre_layout=0
X10 bnt vbp vdd vdd sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=4u pre_layout=0
X11 bn cp bnt vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X12 bnd cn bnt vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X13 bnd bnd vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X14 vss bnd bn vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X15 poc pgate vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=80u l=10u pre_layout=0
X16 vdd pgate poc vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=80u l=10u pre_layout=0
X17 out bp poc vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X18 poc bp out vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X19 bp poc vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X20 vdd poc bp vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X21 bp poc vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X22 vdd poc bp vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X23 bp poc vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X24 bp vbn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X25 tail tail tail tail sg13_hv_pmos ad=8.5p pd=50.68u as=0 ps=0 w=25u l=2u pre_layout=0
X26 out vss cap_cmim l=44.7u w=44.7u
Cw0 bn bnd 1.92267e-14
Cw1 bn out 2.45106e-15
Cw2 bn vss 2.03601e-14
Cw3 bp poc 1.58223e-15
Cw4 bp vss 3.1e-15
Cw5 out vss 1.2e-13
.ends ota
