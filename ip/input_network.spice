* ------------------------------------------------------------------------------
* input_network.spice: input capacitors and controlled pseudo-resistors
* ------------------------------------------------------------------------------

.subckt input_network vdd vss inp inn sum_p sum_n out shifted vref vrefc ipr ctl

* ------------------------------------------------------------------------------
* Input capacitors
* ------------------------------------------------------------------------------

* four 5.005 pF units per side
* The unit is sized with the perimeter term of the kit model (40 aF/um) so
* that Cin/Cf is 100.0 with the single feedback cell.
xcinp1 inp sum_p cap_cmim w=57.71u l=57.71u
xcinp2 inp sum_p cap_cmim w=57.71u l=57.71u
xcinp3 inp sum_p cap_cmim w=57.71u l=57.71u
xcinp4 inp sum_p cap_cmim w=57.71u l=57.71u
xcinn1 inn sum_n cap_cmim w=57.71u l=57.71u
xcinn2 inn sum_n cap_cmim w=57.71u l=57.71u
xcinn3 inn sum_n cap_cmim w=57.71u l=57.71u
xcinn4 inn sum_n cap_cmim w=57.71u l=57.71u

* ------------------------------------------------------------------------------
* Feedback capacitors
* ------------------------------------------------------------------------------

xcfn out   sum_n cap_cmim w=11.5u l=11.5u  $ 200 fF, sets the gain
xcfp sum_p vss   cap_cmim w=11.5u l=11.5u  $ 200 fF, balances the inverting side

* ------------------------------------------------------------------------------
* Tap
* ------------------------------------------------------------------------------

* PR_n returns halfway between shifted and vrefc, so its stack sees half the
* output swing and needs twice the conductance for the same corner. The
* divider draws at most 13 nA from the shifter at 0.2 V (bcs), which moves
* its source-gate voltage by about 12 mV.
xrtap1 shifted rt1   vss rhigh w=0.5u l=845u   $ 2.5 MOhm segments, 10 MOhm a side
xrtap2 rt1     rt2   vss rhigh w=0.5u l=845u
xrtap3 rt2     rt3   vss rhigh w=0.5u l=845u
xrtap4 rt3     tap   vss rhigh w=0.5u l=845u
xrtap5 tap     rt5   vss rhigh w=0.5u l=845u
xrtap6 rt5     rt6   vss rhigh w=0.5u l=845u
xrtap7 rt6     rt7   vss rhigh w=0.5u l=845u
xrtap8 rt7     vrefc vss rhigh w=0.5u l=845u

* ------------------------------------------------------------------------------
* Pseudo-resistor from sum_n to tap
* ------------------------------------------------------------------------------

* Eight pairs of sg13_hv_nmos in the substrate. No stack node is a well,
* because an n-well leaks about 0.16 pA into the substrate at 70 C. Each
* pair's gate sits one follower source-gate voltage above its middle node.
* The body effect still lowers the current of pairs that sit above vref.

xprn1a sum_n   prng1 prnm1 vss   sg13_hv_nmos w=0.3u l=40u ng=1   $ 40 pS at tt, thick oxide for no gate current
xprn1b prnn1   prng1 prnm1 vss   sg13_hv_nmos w=0.3u l=40u ng=1   $ replica unit, 12 um2 for matching
xprnf1 vss     prnm1 prng1 prng1 sg13_hv_pmos w=20u  l=2u   ng=1   $ follower, 40 um2 for matching
xprns1 prng1   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1   $ vpr unit

xprn2a prnn1   prng2 prnm2 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn2b prnn2   prng2 prnm2 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf2 vss     prnm2 prng2 prng2 sg13_hv_pmos w=20u  l=2u   ng=1
xprns2 prng2   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprn3a prnn2   prng3 prnm3 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn3b prnn3   prng3 prnm3 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf3 vss     prnm3 prng3 prng3 sg13_hv_pmos w=20u  l=2u   ng=1
xprns3 prng3   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprn4a prnn3   prng4 prnm4 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn4b prnn4   prng4 prnm4 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf4 vss     prnm4 prng4 prng4 sg13_hv_pmos w=20u  l=2u   ng=1
xprns4 prng4   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprn5a prnn4   prng5 prnm5 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn5b prnn5   prng5 prnm5 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf5 vss     prnm5 prng5 prng5 sg13_hv_pmos w=20u  l=2u   ng=1
xprns5 prng5   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprn6a prnn5   prng6 prnm6 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn6b prnn6   prng6 prnm6 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf6 vss     prnm6 prng6 prng6 sg13_hv_pmos w=20u  l=2u   ng=1
xprns6 prng6   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprn7a prnn6   prng7 prnm7 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn7b prnn7   prng7 prnm7 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf7 vss     prnm7 prng7 prng7 sg13_hv_pmos w=20u  l=2u   ng=1
xprns7 prng7   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprn8a prnn7   prng8 prnm8 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprn8b tap     prng8 prnm8 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprnf8 vss     prnm8 prng8 prng8 sg13_hv_pmos w=20u  l=2u   ng=1
xprns8 prng8   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

* ------------------------------------------------------------------------------
* Pseudo-resistor from sum_p to vref
* ------------------------------------------------------------------------------

* copy of the inverting stack

xprp1a sum_p   prpg1 prpm1 vss   sg13_hv_nmos w=0.3u l=40u ng=1   $ 40 pS at tt, thick oxide for no gate current
xprp1b prpn1   prpg1 prpm1 vss   sg13_hv_nmos w=0.3u l=40u ng=1   $ replica unit, 12 um2 for matching
xprpf1 vss     prpm1 prpg1 prpg1 sg13_hv_pmos w=20u  l=2u   ng=1   $ follower, 40 um2 for matching
xprps1 prpg1   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1   $ vpr unit

xprp2a prpn1   prpg2 prpm2 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp2b prpn2   prpg2 prpm2 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf2 vss     prpm2 prpg2 prpg2 sg13_hv_pmos w=20u  l=2u   ng=1
xprps2 prpg2   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprp3a prpn2   prpg3 prpm3 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp3b prpn3   prpg3 prpm3 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf3 vss     prpm3 prpg3 prpg3 sg13_hv_pmos w=20u  l=2u   ng=1
xprps3 prpg3   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprp4a prpn3   prpg4 prpm4 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp4b prpn4   prpg4 prpm4 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf4 vss     prpm4 prpg4 prpg4 sg13_hv_pmos w=20u  l=2u   ng=1
xprps4 prpg4   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprp5a prpn4   prpg5 prpm5 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp5b prpn5   prpg5 prpm5 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf5 vss     prpm5 prpg5 prpg5 sg13_hv_pmos w=20u  l=2u   ng=1
xprps5 prpg5   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprp6a prpn5   prpg6 prpm6 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp6b prpn6   prpg6 prpm6 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf6 vss     prpm6 prpg6 prpg6 sg13_hv_pmos w=20u  l=2u   ng=1
xprps6 prpg6   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprp7a prpn6   prpg7 prpm7 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp7b prpn7   prpg7 prpm7 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf7 vss     prpm7 prpg7 prpg7 sg13_hv_pmos w=20u  l=2u   ng=1
xprps7 prpg7   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

xprp8a prpn7   prpg8 prpm8 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprp8b vref    prpg8 prpm8 vss   sg13_hv_nmos w=0.3u l=40u ng=1
xprpf8 vss     prpm8 prpg8 prpg8 sg13_hv_pmos w=20u  l=2u   ng=1
xprps8 prpg8   vpr   vdd   vdd   sg13_lv_pmos w=1u   l=10u ng=1

* ------------------------------------------------------------------------------
* Replica loop
* ------------------------------------------------------------------------------

* The replica is 200 stack devices in parallel with its source at vref, fed
* by the ipr current. Its followers copy the stack followers, and the loop
* sets their common current on vpr until the replica carries ipr, so each
* stack device conducts ipr / 200 forward. The top level ties ctl to ipr, and
* the port lets a testbench open the loop there.

* The loop capacitor returns to vdd, so ipr rises with the supply and the
* followers conduct from power-up. Returned to vref, ipr charged from the
* reference current for about 10 ms while the stack gates floated, and the
* loop then switched on in one step that stopped the simulator.
xrep   ipr  repg vref vss  sg13_hv_nmos w=60u l=40u ng=200 $ 200 stack devices, 215 pA
xrepf1 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1   $ eight follower copies, so the
xrepf2 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1   $ replica's offset averages
xrepf3 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1
xrepf4 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1
xrepf5 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1
xrepf6 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1
xrepf7 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1
xrepf8 vss  vref repg repg sg13_hv_pmos w=20u l=2u  ng=1
xreps1 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1   $ vpr units
xreps2 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1
xreps3 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1
xreps4 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1
xreps5 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1
xreps6 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1
xreps7 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1
xreps8 repg vpr  vdd  vdd  sg13_lv_pmos w=1u  l=10u ng=1

xctl  vpr   ctl   vref  vss  sg13_hv_nmos w=0.3u l=20u ng=1    $ loop control, holds the replica saturated
xcipr ipr   vdd   cap_cmim w=36.5u l=36.5u                     $ 2 pF, dominant pole of the loop
xvpr1 vpr   vpr   vdd   vdd  sg13_lv_pmos w=1u  l=10u ng=1     $ vpr diode, two units, so its pole
xvpr2 vpr   vpr   vdd   vdd  sg13_lv_pmos w=1u  l=10u ng=1     $ stays above the loop crossover

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xcpsump sum_p vss cparasitic c=20f
xcpsumn sum_n vss cparasitic c=20f
xcptap  tap   vss cparasitic c=10f

.ends input_network
