* ------------------------------------------------------------------------------
* bias_mirror.spice: cascode bias mirror from the bench current
* ------------------------------------------------------------------------------

.subckt bias_mirror vdd vss ibias vbp vbpc vbn vbnc ipr

* ------------------------------------------------------------------------------
* PMOS input diode
* ------------------------------------------------------------------------------

xdiode ibias ibias vdd vdd sg13_lv_pmos w=16u l=4u ng=2   $ gm/ID 18, 1 uA, tail unit

* The resistor carries no DC current. It joins the diode to the vbp port and
* filters the tail gates.
xrvbp ibias vbp vss rhigh w=0.5u l=10u

* ------------------------------------------------------------------------------
* vbn diode
* ------------------------------------------------------------------------------

xfeed vbn vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2   $ gm/ID 18, 1 uA, tail unit

* ten units of the level-shifter sink
xvbn1  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn2  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn3  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn4  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn5  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn6  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn7  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn8  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn9  vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA
xvbn10 vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1   $ gm/ID 18, 0.1 uA

* ------------------------------------------------------------------------------
* Cascode biases
* ------------------------------------------------------------------------------

* Both branches are referred to their own rail, so neither cascode bias carries
* supply ripple into the mirrors. A vbnc taken as a fraction of vdd would move
* cn and cp by about 0.28 V/V, which the cp booster tracks only to about 2%.

* NMOS wide-swing replica, fed from two units of the booster tail. The long
* device under the replica runs in triode and sets the voltage across the
* mirror stacks (0.18 V at ss_cold to 0.22 V at ss_hot).
xfeedn1 vbnc  vbp   vdd   vdd sg13_lv_pmos w=1.6u l=4u  ng=1   $ gm/ID 18, 0.1 uA, booster tail unit
xfeedn2 vbnc  vbp   vdd   vdd sg13_lv_pmos w=1.6u l=4u  ng=1   $ gm/ID 18, 0.1 uA, booster tail unit
xrepn   vbnc  vbnc  ndrop vss sg13_lv_nmos w=2u   l=5u  ng=1   $ gm/ID 22, 0.2 uA, cascode replica at the cascode density
xdropn  ndrop vbnc  vss   vss sg13_lv_nmos w=0.5u l=24u ng=1   $ 0.2 uA, triode, stack headroom

* PMOS replica of the output booster and cascode, so the diode stack sits one
* booster source-gate voltage below vdd like the output stack, and both stacks
* see the same source-drain voltage as vdd moves. The devices keep the W/L of
* the booster, the cascode and the vbn unit but are drawn larger, because at
* ff_hot the stacks leave saturation and the flicker on vbpc reaches the output.
xrbp    pdrop pdrop vdd   vdd sg13_lv_pmos w=100u l=2u  ng=10  $ gm/ID 31, 0.1 uA, booster replica
xrepp   vbpc  vbpc  pdrop vdd sg13_lv_pmos w=10u  l=20u ng=1   $ gm/ID 20, 0.1 uA, cascode replica
xsinkp  vbpc  vbn   vss   vss sg13_lv_nmos w=3u   l=30u ng=1   $ gm/ID 18, 0.1 uA, vbn unit

* ------------------------------------------------------------------------------
* Pseudo-resistor reference current
* ------------------------------------------------------------------------------

* The current is divided by unit ratios alone, so it follows the 1 uA bench
* current at every corner. Two columns of two vbn units in series sink
* 100 nA, and a series stack of eight diode units sources 1/464 of it into
* the replica. A single long device does not equal a series stack of units,
* because the threshold depends on length. The sink is cascoded, because
* without it ipr rose with vdd by 6% at ff, 1.32 V. The PMOS units are thick
* oxide, because a thin-oxide gate leaks tens of pA at ff, 70 C.
xiprc  iprd  vbnc iprk  vss sg13_lv_nmos w=1u   l=5u  ng=1   $ gm/ID 22, 100 nA, cascode
xiprn1 iprk  vbn  iprn1 vss sg13_lv_nmos w=1u   l=10u ng=1   $ vbn unit, 50 nA a column
xiprn2 iprn1 vbn  vss   vss sg13_lv_nmos w=1u   l=10u ng=1   $ vbn unit
xiprn3 iprk  vbn  iprn3 vss sg13_lv_nmos w=1u   l=10u ng=1   $ vbn unit
xiprn4 iprn3 vbn  vss   vss sg13_lv_nmos w=1u   l=10u ng=1   $ vbn unit
xiprd  iprd  iprd vdd   vdd sg13_hv_pmos w=232u l=20u ng=58  $ 58 units, 1.7 nA each
xipro1 ipro1 iprd vdd   vdd sg13_hv_pmos w=4u   l=20u ng=1   $ 8 units in series, 215 pA
xipro2 ipro2 iprd ipro1 vdd sg13_hv_pmos w=4u   l=20u ng=1
xipro3 ipro3 iprd ipro2 vdd sg13_hv_pmos w=4u   l=20u ng=1
xipro4 ipro4 iprd ipro3 vdd sg13_hv_pmos w=4u   l=20u ng=1
xipro5 ipro5 iprd ipro4 vdd sg13_hv_pmos w=4u   l=20u ng=1
xipro6 ipro6 iprd ipro5 vdd sg13_hv_pmos w=4u   l=20u ng=1
xipro7 ipro7 iprd ipro6 vdd sg13_hv_pmos w=4u   l=20u ng=1
xipro8 ipr   iprd ipro7 vdd sg13_hv_pmos w=4u   l=20u ng=1

.ends bias_mirror
