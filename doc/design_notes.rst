.. ----------------------------------------------------------------------------
.. design_notes.rst: design failures, their causes and fixes
.. ----------------------------------------------------------------------------

MOOBIA design notes
===================

1. Failures and fixes
---------------------

Each failure met while the first circuit was built is listed below with its
cause and its fix. Figures in this section are from that first circuit, with
its MOS-bipolar stacks, on the schematic, run with ``signoff sim`` on the
bench and corner named. Section 3 covers the controlled stacks that replaced
them.

1.1 Operating point of the pseudo-resistor stacks
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ac bench's operating point failed at every corner. Dynamic and true gmin
stepping and source stepping failed, and the transient operating point that
ngspice falls back to left the summing nodes 170 mV to 300 mV below vref and
the output 130 mV to 350 mV below vmid (op bench, tt and ff_hot).

Cause: each stack node is joined to the rest of the circuit only through
sg13_lv_pmos channels of 1e-11 S (ff_hot) down to 1e-17 S (ss_cold). An
eight-pair stack between two fixed sources at ss_cold, and a 120 um stack at
tt, fail the same way on their own, even when every node starts at the exact
solution. The same closed loop with 1.7 TOhm resistors in place of the stacks
converges.

Fix: every bench ties each stack node to the stack's far end for the
operating point only. The controlled stacks keep the pins, although their
devices now carry 14 pS to 21 pS. The AC and noise benches use a 1e30 H inductor
(``benches/pins_ac.inc``), which is open above 1e-12 Hz. The transient
benches use a switch that opens within 1 ns (``benches/pins_tran.inc``),
because the inductor makes the transient matrix singular. Both files are
written by ``tools/pins.py`` from the stacks in ``ip/input_network.spice``. At
the solution every stack carries no current, so the pins only replace a
solution that Newton cannot find. The op bench prints the current in each
summing-node pin, which is below 3 fA at every corner. The configuration keeps
gmin at the plan's lower value of 1e-15 S, although no run showed gmin to move
a figure of these decks (section 2.2).

1.2 Corner frequencies against a peaked response
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At tt the nominal response peaks 5.6 dB above the 40 Hz gain near 0.09 Hz, and
mismatch samples at ss_cold peak by up to 10.7 dB below 1 mHz. A corner taken
3 dB below the peak then found the falling edge of the peak (0.16 Hz) as the
low-pass corner. Both corners are now taken 3 dB below the 40 Hz gain. The
peaking is printed as a stretch figure. It lies far below the signal band.

1.3 Loop gain with the ADC switch open
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the transmission gate open, the ADC capacitor floated and the operating
point failed on node ``sample``. The loop bench now closes the ADC's reset
switch to mid-rail while the track switch is open, as the sampler does
between samples.

1.4 Measurement scripts
^^^^^^^^^^^^^^^^^^^^^^^

Three faults stopped the first runs of the post scripts. A post script starts
in the project root, so the THD and sampled-gain scripts now read their input
from ``$SIGNOFF_DIR``. The column name ``v(out)`` is quoted, because the post
line is run by a shell. The noise deck echoed the supply current after the AC
analysis had replaced the operating-point plot, so its figure was empty. It
is now written straight after the operating point.

1.5 AC sweep range
^^^^^^^^^^^^^^^^^^

Four of twenty mismatch samples at ss_cold had their high-pass corner below
the sweep's start of 1 uHz. The sweep now starts at 1 nHz. The pins stay open
there (1e30 H is 6e21 Ohm at 1 nHz, against at most 1e18 Ohm of stack).

1.6 Output cascodes
^^^^^^^^^^^^^^^^^^^

A plain cascode from vbnc on the output NMOS gave about 62 dB of open-loop
gain at ss_hot and vmid - 0.2 V, because the sg13_lv_nmos reaches a gm/gds of
only 35 to 70. Both output cascodes are therefore regulated. The NMOS
booster is a differential pair that also holds the output mirror's drain at
the other mirror's drain, so the two mirrors match. The PMOS booster is a
single device, because a differential booster does not fit below vdd at
1.08 V.

1.7 Finger width of the thin-oxide devices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

An sg13_lv_pmos with 50 um fingers needed 0.44 V of source-gate voltage at the
current density that gives 0.29 V with 10 um fingers. Every sg13_lv finger is
kept at 10 um or less, as in the gm/ID tables.

1.8 Input pair inversion level
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At W/L of 4 the sg13_hv_pmos pair needed 0.72 V of source-gate voltage at ss,
1.08 V, 0 C, above the 0.66 V budget. The pair runs at gm/ID 24 (W/L 125 a
device) and needs 0.657 V there.

1.9 Reference filter
^^^^^^^^^^^^^^^^^^^^

The 3 pF filter at the divider tap sees 600 kOhm, so its pole is near 90 kHz
and it does nothing at 50 Hz. It is kept against wideband supply noise. Supply
ripple at 50 Hz reaches the signal path through the OTA, not the reference
(section 2.6).

2. Hazard runs
--------------

The runs below cover the hazards of the plan for the controlled stacks of
section 3, before the tap of section 6. The same benches run on the tapped
stacks, and ``doc/datasheet.rst`` gives their figures from the latest run.
Unless a section says otherwise, each figure is from ``signoff run
signoff/moobia.toml`` (or ``signoff/crossings.toml`` for the crossing
corners), with the OTA drawn and extracted and the other blocks schematic.

2.1 Operating point at every corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The op bench gave the figures below. The summing-node currents are the
currents in the operating-point pins (section 1.1), so they are the net DC
current that the stacks would carry.

=============================================  ========  ========  ========  ========
Figure                                         tt        ss_cold   ss_hot    ff_hot
=============================================  ========  ========  ========  ========
Current into sum_p (fA)                        0.16      -0.42     -0.13     -0.03
Current into sum_n (fA)                        -0.12     -0.05     -0.21     -0.47
Input offset held by the loop (mV)             -0.073    -0.028    -0.046    -0.908
Output rest level against vmid (mV)            1.26      0.49      0.64      2.13
Vshift (V)                                     0.359     0.392     0.375     0.320
Tail source-drain voltage (V)                  0.393     0.276     0.371     0.534
Stack device conductance (pS)                  16.8      20.8      15.4      13.6
Open-loop gain at vmid (dB)                    108.1     109.1     102.2     102.0
Least open-loop gain, vmid +/- 0.2 V (dB)      105.5     96.0      92.9      100.9
=============================================  ========  ========  ========  ========

Every figure holds its budget of the architecture. The output rests within
2.2 mV of vmid, the tail keeps 0.276 V at ss_cold against the 0.19 V that
saturation and the common-mode room need, and the open-loop gain stays above
76 dB.

2.2 High-pass corner and gmin
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ac bench gives 0.63 Hz to 0.82 Hz at tt over the 20 mismatch samples
(0.737 Hz without mismatch, ``signoff sim ... --samples 0``), 0.69 Hz to
0.92 Hz at ss_cold, 0.52 Hz to 0.65 Hz at ss_hot and 0.58 Hz to 0.74 Hz at
ff_hot. The peaking above the 40 Hz gain is at most 0.02 dB. The corner does
not move when gmin falls from 1e-15 S to 1e-16 S (section 3.3).

2.3 Phase margin
^^^^^^^^^^^^^^^^

The loop bench opens the amplifier's loop at the OTA output with a Tian
probe, once with the ADC's track switch closed and once with it open and the
ADC capacitor reset. The margin is 78.8 deg and 72.4 deg at tt, and at least
77.5 deg closed and 70.5 deg open (ff_hot) at every corner. The replica loop
has 82.0 deg to 88.8 deg at the locked corners and at least 73.4 deg at the
crossing corners (fs_cold). These figures are from the stacks of section 3.

Each regulated cascode's booster loop is opened for AC only at the wire
from the booster output to the cascode gate (``benches/booster.py``). The
bench writes a copy of the extracted OTA into its run folder in which the
gate fingers of xcp and xpoc are moved to new nets and brought out as
ports, with all wire capacitance of bn and bp left on the booster side.
Before cutting, it checks that each net carries exactly what
``ip/ota.spice`` puts on it (the cascode gates and the booster drains, with
the same models, lengths and total widths), and otherwise stops with no
figure. A 0 V series source and a 0 A shunt source form the probe, so the
operating point is unchanged, and the loop gain is taken from Middlebrook's
double injection. A 0.5 mV differential step on the uncut amplifier shows
the settling. With 200 pF planted on bn in a scratch copy, the residual at
ten time constants rose from 0.005% to 0.45%, so a slow doublet shows in
that figure. Section 6 gives the margins of the tapped stacks' run.

2.4 Noise
^^^^^^^^^

The input-referred noise from 1 Hz to 250 Hz is 2.92 uVrms at tt and
3.22 uVrms at ff_hot, against the 4 uVrms of the specification. Folded by an
ideal sampler, the in-band noise is 5.78 uVrms at 1 kS/s and 3.72 uVrms at
4 kS/s at tt, and 6.69 uVrms and 4.22 uVrms at ff_hot. These are estimates
from ``.noise``, counting images up to 2 MHz.

2.5 Crossing corners
^^^^^^^^^^^^^^^^^^^^

``signoff/crossings.toml`` runs the op, replica and THD benches at the
crossings that the locked corners leave out, with rows on the architecture's
budgets. Fast NMOS with slow PMOS at 1.08 V and 0 C (fs_cold) is the worst
case for the tail, which keeps 0.250 V against the 0.19 V row, and for the
replica loop, whose margin falls to 73.4 deg.

2.6 Supply rejection
^^^^^^^^^^^^^^^^^^^^

The input-referred rejection at 50 Hz is 82.7 dB at tt and at least 81.5 dB
(ss_cold). The replica loop's capacitor returns to vdd (section 3.4), which
the rejection figure includes.

2.7 Noise efficiency factor
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The noise efficiency factor is 7.03 at tt against the stretch target of 5
(noise bench, 1 Hz to the low-pass corner). The input pair carries 4 uA of
the 11.37 uA drawn. The rest feeds the output branches, the bias mirror with
its 1 uA input and the reference, so the factor cannot reach 5 within the
architecture's current budget without a larger share for the pair.

2.8 First-cut stacks
^^^^^^^^^^^^^^^^^^^^

The first cut's MOS-bipolar stacks gave a high-pass corner of 0.44 Hz at
ff_hot, 0.0035 Hz to 0.011 Hz over the samples at tt and about 0.1 uHz at
ss_cold. Its nominal tt corner (0.055 Hz, with 5.6 dB of peaking) lay ten
times above its samples, because sixteen of the PSP model's 1e-15 S channel
conductances in series with Cf give 0.050 Hz. A 5 mV/s drift left the linear
range within 0.41 s at tt and 0.40 s at ss_cold. These runs are kept as the
record of what the controlled stacks replaced.

3. Controlled pseudo-resistors
------------------------------

The first cut's stacks conducted by leakage, so the high-pass corner ran from
0.44 Hz at ff_hot to about 0.1 uHz at ss_cold. Each stack is now a series of
eight pairs of sg13_hv_nmos devices whose gates are driven, and a replica
loop sets the forward current of every stack device to a fixed fraction of a
reference current derived from the 1 uA bench current. This section keeps the
stacks as they were first built, with their sizes and figures of that time.
Section 6 gives the tapped stacks that replaced them.

3.1 Structure
^^^^^^^^^^^^^

Each pair is two sg13_hv_nmos devices (W/L 0.3 um / 10 um) sharing a middle
node. A sg13_hv_pmos source follower (10 um / 0.5 um) with its gate on the
middle node and its well on its own source drives both gates, so the pair's
gate-source voltage stays at the follower's source-gate voltage as the node
moves. Each follower is fed from vdd by a sg13_lv_pmos unit (1 um / 10 um)
on the line vpr, and carries 0.25 nA (fs_cold) to 3.8 nA (sf_cold).

The replica is 200 stack devices in parallel (one device of 200 fingers)
with its source at vref and its gate driven by a copy of the follower. The
bias mirror sources the reference current ipr into its drain. The drain
drives a weak sg13_hv_nmos (xctl) whose source is vref, and its current sets
vpr through a diode, so the loop raises the follower current until the
replica carries ipr. Every stack device then conducts ipr/200 forward, and
its small-signal conductance is that current over UT. Threshold, process and
the follower's own characteristics cancel, because the loop measures them.
A 2 pF cap_cmim from the replica drain to vref is the loop's dominant pole.
The block brings xctl's gate out as the port ctl, which the top level ties
to ipr, so that a testbench can open the loop there (``benches/replica.sp``).

The bias mirror makes ipr (87 pA) by unit ratios alone. Four vbn units in
series sink about 40 nA from a diode of 58 sg13_lv_pmos units, and a series
stack of eight units of the same device sources the output. The current is
constant, so the conductance follows 1/UT (1.26 times from 70 C to 0 C).

3.2 Structures rejected
^^^^^^^^^^^^^^^^^^^^^^^

``tools/pr_sizing.py`` prints the one-device figures below at the four
locked corners. The structures that the plan named were rejected for these
reasons.

============================================  ======  ========  ========  ========
Figure                                        tt      ss_cold   ss_hot    ff_hot
============================================  ======  ========  ========  ========
Stack device at VGS 0.4 V, source 0.25 V      2.44    0.103     7.77      78.7
(pA)
Stack device at VGS 0.4 V, source 0.45 V      0.44    0.0152    1.61      18.2
(pA)
Follower source-gate voltage at 1 nA (V)      0.413   0.518     0.371     0.272
Thin-oxide PMOS 1 um / 1 um gate current at   118     23.4      39.7      685
VSG 0.2 V (fA)
Thick PMOS 1 um / 1 um source-gate voltage    0.139   0.272     0.047     -0.051
for 0.35 pA (V)
n-well of 9 um2 at 0.3 V reverse (fA)         2.31    1.25      157       157
============================================  ======  ========  ========  ========

PMOS pairs with their wells on the stack nodes, as in the first cut, fail on
well leakage. The kit's ddnwpsub diode of the smallest well leaks 157 fA at
70 C, about half the forward current of a stack device. With a well on every
second node the stack could not carry its own leakage, and the leakage drop
would exceed the 10 mV budget tenfold.

A thin-oxide stack device fails on gate current. Any gate drive other than
zero puts 24 fA to 690 fA per um2 of gate into the stack nodes, against a
summed budget of about 1 fA a node.

A thick-oxide PMOS stack needs its gate 0.27 V below its source at ss_cold
for W/L of 1, while vref sits at 0.147 V there. A wider device lowers that
by about 60 mV a decade, and no size keeps the gate above vss at ss_cold
while the loop still reaches ff_hot, where the gate must sit above the
source.

One gate bias for the whole stack from a replica at vref puts the output
swing into the gate-source voltage of the devices near shifted. For 0.2 V
that is a factor of 300 in their current, so the stack is strongly
nonlinear.

The resistive T-network divides the swing by K but raises the stack's
current noise by the square root of K. With K of 6 the noise row fails.

The chosen NMOS stack has no well on any stack node. Its substrate junctions
leak only the PSP model's junction current, and the summing-node currents of
the op bench stay below 0.4 fA at every corner. Its weakness is the body
effect: the stack device's current falls 5.5 times when its source rises
from 0.25 V to 0.45 V at a fixed gate-source voltage (first two rows), and
the followers do not follow that (section 3.4).

3.3 First sizing against the budgets
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table below compares the circuit with each budget of the plan. The
figures are from ``signoff run signoff/moobia.toml`` (ac with 20 mismatch
samples, op, replica, step, power_up and drift benches), with the OTA drawn
and extracted.

==========================================  ====================  ==========================
Budget                                      Limit                 Figure
==========================================  ====================  ==========================
High-pass corner, every corner, 20 samples  0.45 Hz to 1.0 Hz     0.521 Hz (ss_hot) to
                                                                  0.919 Hz (ss_cold)
Stack device conductance (op bench)         at least 0.1 pS       13.6 pS (ff_hot) to
                                                                  20.8 pS (ss_cold)
Leakage drop, output against vmid           at most 10 mV         2.1 mV (ff_hot)
(op bench)
Summing-node offset against vref (op)       within 60 mV          0.91 mV (ff_hot)
Reference current ipr                       at most 0.2 uA        87 pA, with 40 nA for
                                                                  the divider and at most
                                                                  68 nA of followers
PR_p against PR_n                           ratio 0.7 to 1.3      copies on one vpr line;
                                                                  power-up settles in 9.4 s
Follower source headroom at ss_cold         0.1 V                 0.32 V at vref + 0.2 V
Drift current at 0.2 V across PR_n          at least 0.11 pA      about 93 fA in the weak
                                                                  direction (section 3.4)
==========================================  ====================  ==========================

The high-pass corner with gmin at 1e-15 S and at 1e-16 S is 0.8246 Hz at
both values at ss_cold and 0.6723 Hz at both at ff_hot, equal to five digits
(a copy of the nominal ac deck run with ngspice directly, gmin changed in its
header, schematic OTA).

3.4 Failures and fixes
^^^^^^^^^^^^^^^^^^^^^^

**Reference ratio.** The first ipr mirror took one 1.6 um finger from the
vbp diode's 8 um fingers, and its two ratios used devices of different
lengths. ipr came out 79 pA at tt and 124 pA at ff_hot, which put the ff_hot
corner at 1.13 Hz. Every ratio now uses one unit device, in parallel or in
series, and ipr spans 85 pA to 98 pA over the corners.

**Replica out of saturation at ff_hot.** With xctl's source at vss, the loop
could not lower the follower current far enough at ff_hot, and the replica
drain fell to 33 mV above vref. The replica then carried ipr at about two
thirds of its forward current, and the corner rose to 1.0 Hz. xctl's source
is now vref, so the drain sits 0.45 V to 0.57 V above vref.

**Operating point in mismatch samples.** Up to 7 of 20 samples at ss_cold
failed the operating point (gmin and source stepping both failed), because
the replica drain is a node of a few fS. The configurations added
``itl1=1000 noopiter rshunt=1e17``, which starts from gmin stepping and puts
1e-17 S from every node to ground, a hundred times below gmin (section 6.4
drops ``noopiter``). With both, the seven
samples that had failed converged, and so did all 80 samples of the full run.
The op bench first held a second amplifier for the open-loop gain, and its
nine re-solved operating points failed in turn at ss_cold and ss_high_cold.
The open-loop sweep is now a bench of its own (``benches/open_loop.sp``),
with no replica loop and the bias mirror's reference current returned to
vdd. The op bench keeps starting guesses for the replica loop
(``.nodeset``), and its operating point takes 40 s to 120 s of CPU a
corner.

**Well diodes.** signoff's netlist check does not accept the kit's ddnwpsub,
and the kit's dantenna on the follower wells stopped the THD transient with
a timestep failure at its internal node. No stack node is a well, so the
follower wells carry no diode in the schematic. Their leakage (157 fA at
70 C) is supplied by followers that carry 0.1 nA to 5 nA.

**Drift and the body effect.** A 5 mV/s differential drift over 2 s moved
the output by 215 mV at tt and 292 mV at ss_hot (drift bench), against
200 mV. The drift holds shifted about 0.11 V above sum_n, and the devices
near shifted lose current to the body effect. Three fixes were tried.

1. Every follower of a stack on one shared well, held one follower
   source-gate voltage above shifted, raised the gates near sum_n as the
   output rose. The drift fell to 93 mV to 124 mV, but at 40 Hz the same
   coupling modulated the whole stack, and THD rose to 0.83% (ff_hot) to
   1.90% (ss_cold).
2. The shared well held above the stack's middle node instead made the
   drift worse (316 mV to 371 mV), because the followers near shifted then
   lost body bias as well.
3. The shared well above the node three quarters of the way to shifted gave
   164 mV to 257 mV (257 mV at ss_hot), and the THD transient failed with a
   timestep error at sum_n.

The circuit keeps each follower's well on its own source, where THD is
0.17% to 0.34%, and the drift row stays open with its figure. A fix needs the
follower current of the pairs near shifted to track the slow level of
shifted but not its 40 Hz swing, which a second replica at that end could
do.

**Replica loop oscillation.** With 4 um / 1 um followers the loop ran its
followers at 28 pA to 385 pA, so the poles at vpr and at the replica gate sat
near the crossover, and the loop settled into a relaxation oscillation of
0.5 kHz to 1 kHz with phase margins of -29 deg to -50 deg (found in review,
design review finding 23). The followers are now 10 um / 0.5 um, which needs
ten times the current for the same source-gate voltage, and 2 pF on the
replica drain makes that node dominant. ``benches/replica.sp`` opens the loop
at ctl with 1e30 H and injects through 1e6 F. The margin is 82.0 deg to
88.8 deg at the locked corners (signoff run), and the crossover lay at
125 Hz to 214 Hz in the first runs of the bench.

**Transient time steps.** The step bench failed with a timestep too small at
sum_n on the second edge, and one transient of the dynamic-range search failed
the same way at ss_cold. Tighter time-step control (``trtol=1``) passes both.
It also changed the recovery after the step that clips the output high from
0.41 s to 3.8 s at tt, so the looser control had been skipping the stack's
slow tail. Every configuration now sets ``trtol=1``.

**Rectification at 40 Hz.** The stack's current in the weak direction
saturates near 93 fA, while the other direction carries five times more, so
a 4 mVpp input at 40 Hz moves the output mean upward with the high-pass time
constant (design review finding 25). After 1.2 s the mean sits 60 mV to
75 mV above vmid and THD is 0.16% to 0.59% (0.59% at ss_cold), against
0.17% to 0.34% at 75 ms (own 1.2 s copy of the THD deck, schematic OTA). The
THD bench and the dynamic-range search now run 0.55 s, two high-pass time
constants at the lowest corner, and take the last two periods. The THD bench
prints the output mean and peak against vmid. A run of 1.05 s for every
transient of the search took about 30 minutes a corner.

**Power-up transient.** The 60 s power-up run stopped within 0.1 ms to
13 ms at every corner with a time step too small, reported at ibias. The
node named is not the cause. A first Newton iteration of one long step moved
vpr and ipr far enough that the next put the stack gates near -90 V, and
the PSP model, which has no voltage limiting in OSDI, overflowed. ngspice
then retries the rejected step from the failed iterate, so every shorter
retry started from NaN. Two things triggered it: the replica loop, which
oscillated before it had its dominant pole, and the loop capacitor returned
to vref, which let ipr charge from 87 pA for about 10 ms while the stack gates
floated before the loop switched on in one step. The capacitor now returns
to vdd, which is the same node in small signal, so ipr rises with the supply
and the followers conduct from the start. The bench limits steps to 1 ms and
to first order (``maxord=1``). A run then takes 74 s to 86 s of CPU a corner
and settles within 7.7 s to 9.5 s at the six corners of the locked and
crossing sets (own copies of the bench).

**Phase margin past a full turn.** With the controlled stacks the loop gain
rises from 1.4 at 1 Hz with +90 deg of phase, and its unwrapped phase passes
+180 deg near 50 Hz. ``moobia/loop.py`` then reported 432 deg for a 72 deg
margin. The margin is now taken back into -180 deg to 180 deg, and
``tests/test_loop.py`` turns a known loop by a full circle in both senses.

4. OTA layout
-------------

The OTA is drawn by ``layout/ota.py`` (gdstk, with the kit's PCells made one
at a time in KLayout) into ``build/layout/ota.gds``, 513.9 um by 149.6 um.
The four input devices are split into halves in rows P N N P and N P P N with
a dummy at each row end, inside their own tail well and ring. Each NMOS load
and mirror device is drawn as two halves of three fingers, and every row
holds one level of all four stacks in the order lp mp ln mn mn ln mp lp,
with a one-finger dummy at each end, so the four stacks share one centroid
at every level. The PMOS mirror rows are ordered dummy, pd, po, po, pd,
dummy. The inp and inn trunks run between three Metal4 vss shields.

4.1 Failures and fixes
^^^^^^^^^^^^^^^^^^^^^^

**Latch-up rule LU.a.** The rings alone left the inner P+ devices of the
input quad and the middle PMOS mirror rows more than 20 um from an NWell
tie. NWell tie strips now cross the quad's middle channel and run between the
second and third mirror rows, and the quad's ThickGateOx is split into one
box per row so that the strip is not covered.

**Metal1 space at the strip ends (M1.b).** The ring's Metal1 sits 0.1 um
inside its Activ, while the strips' Metal1 stopped at the Activ edge and left
a 0.1 um gap. The strips' Metal1 now reaches into the ring.

**Wire loads against LVS.** signoff's LVS refused the schematic while it
held the cparasitic wire loads, which cannot be drawn. The OTA schematic
lost them, and every configuration now simulates the OTA extracted.

**PCell cell name.** A wrapper cell named cmim collided with KLayout's
variant cell of the same name, so it is named cap_out.

**Stack centroids per level.** The first 4 by 4 array gave every stack one
device per level but put lp and mp at opposite ends of each row, about
284 um apart. Only the weight per level was shared, not the centroid, and
the saturated top device dominates. Each device is now split into halves
placed symmetrically about the middle of its row, and each mirror sits
beside its own load.

**Surroundings of the PMOS mirror halves.** The halves at the row ends faced
the ring while the inner halves faced devices, and the Metal4 trunks of
pgate, cp, cn, bn, bnd and bp crossed only the po halves (3.0 um2 per net
per row). Every mirror row now has a one-finger dummy at both ends, with
every terminal on vdd, and the six trunks run at a 3 um pitch east of the
mirror, so no Metal4 lies over a mirror half. The output capacitor moved
right with them.

**Input trunk shielding.** The inp and inn trunks ran side by side with no
shield. With three Metal4 vss shields each input gains 11.6 fF to vss, and
the inp to inn coupling falls from 11.6 fF to 9.4 fF (Magic extraction). The
rest of that coupling comes from the Metal3 lanes in the quad channels.

**Near-coincident vias (V2.a).** After the reordering, two stubs of cp
landed 20 nm apart, and their Via2s merged into one via of the wrong size.
Stubs of one net now either coincide or keep the full 0.6 um stub spacing.

The changes moved the OTA's figures by little (``signoff sim`` with nominal
devices, before and after): gain 40.084 dB at tt both, high-pass corner
0.737 Hz both, low-pass corner 15583 Hz against 15543 Hz, noise at ff_hot
3.2239 uVrms against 3.2245 uVrms, phase margin at ff_hot 70.52 deg against
70.60 deg, THD at ss_cold 0.4790% against 0.4789%. These runs predate the
tapped stacks of section 6.

**Wide-line runs in tools/kit_rules.py.** The kit's deck filters the parallel
run on each pair of edges, so it misses a run split by a jog (Metal2:
0.6 um at 0.23 um and 0.6 um at 0.20 um), a space bent round the corner of
an L (0.6 um facing each arm at 0.23 um) and a notch whose side jogs. This
was read from the deck's rule text, and the deck was not run on these
cases. The project's script finds facing edges cut to their common
projection, joins the gaps that touch at jogs and corners into one
stretch, and takes the stretch's length as the mean of what its two sides
cover. TopMetal2 is handled as the kit's deck handles it: only metal outside
the inductor marker can be the wide line, while its neighbour is checked
even inside the marker. The cases are in ``tests/cases/kit_rules_cases.py``
with a violating and a passing variant each.

4.2 Kit LVS deck
^^^^^^^^^^^^^^^^

``make lvs-kit`` runs the kit's KLayout LVS deck (``run_lvs.py``) on the
drawn OTA. The deck reads CDL, and on ``ip/ota.spice`` as written it stops
at the ``$`` comments ("Pin count mismatch") and sees no devices in ``x``
lines. The target strips the comments and turns the kit devices into ``M``
and ``C`` lines, and the deck then reports that the netlists match. The deck
exits 0 on a mismatch too, so the target searches its log.

5. Behavioural model
--------------------

``model/moobia.va`` carries the amplifier as a chain of equations between
its pins. The differential input plus a white and a flicker noise source
passes a first-order high-pass (the input less its own low-passed copy) and
a first-order low-pass with the midband gain. Two terms carry the stacks'
asymmetry (section 3.4). The copy follows the output swing x through a
restoring term that equals x while the slow swing s (below 5 Hz) sits below
rest and saturates as s / sqrt(1 + (s / x_sat)^2) while it sits above, so a
slow rising drift can outrun it (section 6.4). A fast swing about a raised
slow level is restored by the slope of that law, (1 + (s / x_sat)^2)^(-3/2),
as the stacks' incremental conductance falls with their level.
The fast part of the swing (above 5 Hz) is rectified on top: the output mean
follows its mean square times rectify, up to shift_max, with the high-pass
time constant. A polynomial with a second and a third order term follows,
on the swing clamped to its reach, then soft output limits (softplus, 10 mV
knee), and the output is a voltage source behind 1 kOhm. Each input carries
20 pF to vss, the ibias pin 500 kOhm to vdd, and the supply a fixed current.
The model is continuous-time only and is compiled by OpenVAF (``make model``).

``benches/model.py`` fits it at each corner from transistor runs of the whole
amplifier with the extracted OTA, as listed below. A parameter matched by
bisection that reaches an end of its bracket keeps the nearer end, and its
miss is printed for the model_fit row (15%).

=================================  ==============================================================
Parameter                          Fitted from
=================================  ==============================================================
gain, f_hp, f_lp                   gain at 40 Hz and both -3 dB corners of an AC run
white, flicker                     input noise from 1 Hz to 2 kHz (shape, least squares on the
                                   relative error), scaled to the input noise from 1 Hz to 250 Hz
a2, a3                             second harmonic in phase with x^2 and whole third harmonic of
                                   0.55 s sines at 2 mVpp and 4 mVpp
x_sat                              output excursion after 2 s of a rising 5 mV/s drift, matched
                                   over model runs
rectify                            output mean shift of the 4 mVpp sine, matched likewise
shift_max                          output mean shift of a 6 mVpp sine, matched likewise
v_low, v_high                      swing of a clipped 16 mVpp sine, then both drawn in by the one
                                   amount that gives the transistors' THD at 6 mVpp
v_rest, i_supply                   operating point
=================================  ==============================================================

The row model_noise compares the model's own ``.noise`` with the
transistors' over 1 Hz to 250 Hz at the output. The same bench runs two
ten-second ECG records, one with each drift direction, through both the
model and the transistors.

5.1 Failures and fixes
^^^^^^^^^^^^^^^^^^^^^^

Figures in this section are from ``signoff sim signoff/moobia.toml model`` at
the corner named, OTA extracted.

**Noise shape.** A least-squares fit of white plus flicker over 1 Hz to
250 Hz alone found no white part, since the stacks' noise near the
high-pass corner looks like flicker there, and the model's output noise came
out 6.2% low at tt. The shape is now fitted up to 2 kHz, where the white
floor shows, and scaled to the transistors' input noise over the band. The
fitted noise already holds the electrodes' 51 kOhm, so the model decks use
noiseless electrode resistors, which took the error at tt from 2.6% to
1.7%.

**Clipped swing as the output limits.** The output of a clipped sine swings
from 0.47 V below rest to 0.51 V above it at tt, so limits placed there gave
the model 1% THD at 9.2 mVpp, against 5.7 mVpp for the transistors (dynamic
range search). The transistors' mean rises with the swing (72 mV at
4.2 mVpp, 194 mV at 8.9 mVpp), and their positive peak compresses from about
0.39 V above rest. The model's limits are now drawn in until its THD at
6 mVpp equals the transistors'. A wider softplus knee fitted the same THD
but tripled the model's THD at 4 mVpp at ss_hot (0.55% against 0.17%), so
the knee stays at 10 mV.

**Rectified shift alone.** The first model added a shift that followed the
square of the whole swing. Fed from the output, shift included, it solved
s = r (X^2 / 2 + s^2), which has no solution once 2 r^2 X^2 > 1, and the
transient stopped with a time step too small at ss_hot. Fed from the linear
swing, it had no bound and pinned the output above rest for a 16 mVpp input,
its ripple at 80 Hz doubled the quadrature second harmonic of the
transistors, and the model could not follow a rising drift, which the
transistors let run (two-second records at tt: 290 mV of excursion against
235 mV for the model). The shift now takes only the swing above 5 Hz, is
smoothed at 5 Hz, and saturates at shift_max.

**Saturation alone.** A restoring term saturating as x / (1 + x / x_sat),
fitted to the 4 mVpp mean shift, needed x_sat = 51 mV at tt and then ran the
rising drift into the output limit (395 mV in the ten-second record). Fitted
to the drift, it explains about half of the 40 Hz shift. The slow saturation
and the fast rectification are therefore two terms, fitted from the drift and
from the sines. At tt the model then gives 205 mV against the transistors'
205 mV of drift, mean shifts of 14.0, 61.4 and 129.6 mV against 13.7, 63.7
and 131.0 mV at 2, 4 and 6 mVpp, and 292 mV against 290 mV of excursion in
the two-second rising record.

**Falling drift under an ECG.** In the two-second record with the offset
falling, the transistors' output sits about 30 mV above the model's (120 mV
against 149 mV of excursion at tt). The stacks also rectify the ECG pulses
around the operating point that the falling drift sets, which neither term
carries. The row model_record_excursion stayed open until the tapped
stacks of section 6 brought the difference to 7.3% at most.

**Folding polynomial.** With a3 below zero, the cubic turns back beyond its
peak, and a large input step sent the output to the opposite limit. The
polynomial now sees the swing clamped to 1.5 times the clipped swing, and
the fit fails if the polynomial turns back within that reach.

**THD transient length.** The THD transients of the model fit and of the
dynamic-range search run with a 50 us step in place of 20 us (the THD bench
with 100 us, section 6.4). At tt and 4.23 mVpp the THD is 0.2626% against
0.2617% and the output mean shift 72.2 mV against 72.7 mV, while the run
takes 53 s in place of 128 s (own copies of one search transient, ngspice
alone on one core).

6. Tapped pseudo-resistors
--------------------------

The controlled stacks of section 3 met every locked row but carried too
little current in their weak direction. All stack devices share the
substrate, so a device's current at a fixed gate-source voltage falls as
exp(-k dV / UT) when its level rises by dV, with k = 1 - 1/n, about 0.22.
The weak-direction current therefore saturates near G UT / k whatever the
number of pairs, and the same asymmetry rectifies the signal. A rising drift
outran the stacks (283 mV at ss_hot against the 200 mV row) and a 4 mVpp,
40 Hz input lifted the output mean by 45 mV to 69 mV.

6.1 Structure
^^^^^^^^^^^^^

PR_n now returns to a tap halfway between shifted and vrefc, so its stack
sees half the output swing (a = 0.5). The tap is a divider of eight rhigh
segments (2.5 MOhm each, 10 MOhm a side), whose ratio holds at every corner
because the segments match. Its low end is vrefc, a third follower in the
reference block that copies the vref follower from vmid. vref itself is the
replica's source, and a divider returned into it would move vref by the
tap's 40 Hz current and modulate every stack through the replica loop.

With a = 0.5 the stack needs twice the conductance for the same corner, so
the reference current is 215 pA in place of 87 pA. PR_p stays a copy of the
PR_n stack on the same vpr line, so its conductance doubled as well. A
non-inverting drift then moves sum_p as little as an inverting drift moves
the tap, and a common-mode step still leaves the output where it was.

The corner window also had to close. The plan's floor for the drift is
0.65 Hz at ss_hot, while the corner spanned 0.52 Hz to 0.92 Hz over the
corners and samples. Three changes narrowed it.

* The stack devices are 0.3 um / 40 um and the followers 20 um / 2 um. The
  replica's gate is driven by eight follower copies on eight vpr units, so
  its offset averages. The mismatch sigma of the corner fell from about 6%
  to 2.3% (ac bench, 20 samples at tt).
* The ipr ratios are series stacks of the unit device, the sink is
  cascoded from vbnc, and the PMOS units are sg13_hv_pmos. The span of ipr
  over the corners fell from 85 pA to 98 pA (about 1.15 to 1) to 182 pA to
  196 pA before the last ratio trim (op bench).
* The ratio was trimmed (58 diode units) to centre the 80 samples in the
  window.

The conductance still follows ipr / UT. Section 6.3 gives the reasons.

6.2 First sizing against the budgets
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table below compares the tapped stacks with every budget of the plan.
The drift current follows I = (G UT / (a k)) (1 - exp(-a k V / UT)) at V of
output swing, with G = 2 pi Cf f_c. At ss_hot (UT = 29.6 mV, Cf at wcs)
110 fA at 0.16 V needs f_c of at least 0.65 Hz. The figures are from
``signoff run signoff/moobia.toml`` on the bench named, with the OTA drawn
and extracted and the other blocks schematic, except the noise split, which
is from the device contributions of an earlier ``signoff sim`` noise run of
the same stacks (3.878 uVrms at ff_hot, against 3.881 uVrms in the run).

==============================================  ====================  ================================
Budget                                          Limit                 Figure
==============================================  ====================  ================================
Tap fraction a                                  at least 0.5          0.5, matched rhigh segments
High-pass corner, 4 corners, 20 samples         0.65 Hz to 1.0 Hz     0.675 Hz (ss_hot) to 0.976 Hz
(ac)                                                                  (ff_hot)
Swing at which PR_n carries 110 fA, lowest      at most 0.16 V        0.155 V (from the formula
sample                                                                above, 0.675 Hz at ss_hot)
Drift on either electrode, both ways (drift)    at most 200 mV        99.5 mV (ff_hot) to 142.7 mV
                                                                      (ss_hot)
sum_p against vref in the same runs             within 60 mV          27.6 mV (tt) to 31.3 mV (ss_hot)
Tail source-drain voltage in the same runs      at least 0.19 V       0.247 V (ss_cold)
Output mean shift, 4 mVpp, after 1.5 s (thd)    at most 35 mV         23.0 mV (ss_hot) to 37.0 mV (tt),
                                                                      missed at tt
PR_p against PR_n                               ratio 0.9 to 1.1      copies on one vpr line, 1.00
                                                                      nominal; mismatch sigma about
                                                                      2.4% (estimate from the kit's
                                                                      mismatch parameters)
Noise of both stacks and the tap, worst corner  at most 2.3 uVrms     2.46 uVrms (ff_hot), over budget
Summed leakage drop, ff_hot (op)                at most 10 mV         2.55 mV
ipr and the tap's follower                      at most 0.3 uA        100 nA ipr sink, 215 pA ipr,
                                                                      100 nA follower
==============================================  ====================  ================================

The tap draws at most 13 nA from the OTA's level shifter at 0.2 V of swing
(rhigh at bcs), 13% of its 0.1 uA sink. The shifter's gm of about 1.1 uS
turns that into about 12 mV of source-gate voltage, so the shifter's slope
falls to about 0.94, and vrefc moves by about 10 mV in phase with shifted,
which raises the tap fraction to about 0.52. Both are inside the measured
corner window. The second-order part of the shifter's movement lifts the
output mean by about 0.4 mV. The tap node's own thermal noise (5 MOhm)
reaches the input through the stack's conductance over Cin, about 5 nV in
the band.

The noise split is taken from the noise bench's device contributions, each
referred to the input with the 40 Hz gain. At ff_hot the 32 stack devices
take 2.46 uVrms, the tap 0.05 uVrms and everything else 2.67 uVrms. The
stacks are 7% over the plan's 2.3 uVrms share, because PR_p doubled with
PR_n and the corner sits at 0.93 Hz there. The noise row, integrated from
the input-referred spectrum, is 3.88 uVrms against 4 uVrms.

6.3 Conductance against temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The conductance of a stack device is its forward current over UT, and the
forward current is set from the bench current, so the conductance falls by
1.26 times from 0 C to 70 C. Across the locked corners that costs less than
it seems. ss_cold and ss_hot carry wcs capacitors and ff_hot carries bcs, so
1/UT with the cap_cmim tolerance spans 0.795 to 1.0 of the tt corner, while
a perfectly flat conductance would span 0.909 to 1.111. The structures below
were weighed to remove the 1/UT and rejected.

* A reference current proportional to absolute temperature, from the
  difference of two gate-source voltages over a resistor. The current
  follows 1/R, and rhigh spans 1020 to 1700 Ohm a square between the kit's
  bcs and wcs corners, with a temperature coefficient of -2300 ppm/K.
  Because the locked corners pair wcs resistors with wcs capacitors, the
  corner would span 1 / (1.25 x 1.1) to 1 / (0.75 x 0.9) of nominal, 0.73
  to 1.48. rppd (234 to 286 Ohm a square) still gives 0.83 to 1.23.
* A replica held at a small fixed drain-source voltage, with a known
  current through it. The voltage would come from a resistor drop (the same
  spread), a fraction of vdd (which moves by 10% with the supply) or a
  difference of gate-source voltages (which brings 1/UT back). At 10 mV to
  25 mV the comparing amplifier's offset would also have to stay well below
  1 mV.
* A tap of two resistor types of opposite coefficients (rhigh above, rppd
  below), whose fraction a rises with temperature. It cancels about two
  thirds of the 1/UT, but the ratio of the two sheets moves a from 0.468
  (wcs) to 0.545 (bcs), again against the capacitors.

The conductance therefore keeps following 1/UT, and the window is closed by
matching and by the ipr ratios (section 6.1). At the crossing corners the
price shows. ff at 1.32 V and 0 C with bcs capacitors (ff_cold) puts the
corner at 1.14 Hz with nominal devices and at 1.071 Hz to 1.209 Hz over ten
mismatch samples, and fs_cold, sf_cold and ss at 27 C with bcs capacitors
sit at 0.98 Hz to 0.99 Hz (``signoff sim signoff/crossings.toml ac``). At
tt, 1.2 V and 0 C six of ten samples pass 1 Hz, up to 1.055 Hz
(``signoff sim signoff/moobia.toml ac --at temp=0 --samples 10``). The
crossings configuration prints the nominal figures, and ``signoff/pending``
lists the miss.
Cold and bcs against hot and wcs spans 1.26 x 1.22 = 1.54 before process and
mismatch, the whole of the 0.65 Hz to 1 Hz window, so only a conductance
that does not follow 1/UT, referred to a voltage that does not follow the
kit's resistor corners (a bandgap, for example), can close it there.

6.4 Failures and fixes
^^^^^^^^^^^^^^^^^^^^^^

**Replica followers of another length.** After the resizing, six of the
eight replica followers were left at 20 um / 1 um while the stack followers
were 20 um / 2 um. The stack gates then sat 33 mV higher than the replica's,
and the corner rose from 0.87 Hz to 2.32 Hz at tt (op bench, stack gate
against replica gate). Every follower now has one size, and the op bench
prints the stack devices' own conductance, so such a slip shows in
pr_device.

**Reference current against the supply.** With the sink uncascoded, ipr
rose with vdd, 6% above tt at ff, 1.32 V, because the top unit of each sink
column saw 0.5 V more drain-source voltage than the vbn diode. A cascode
from vbnc holds that drain near the diode's level.

**Operating point.** With the new followers, two of 20 samples at tt and
one at ss_cold failed the operating point (gmin and source stepping failed
and the transient operating point stopped in NaN), and later runs failed
the op, loop and booster benches at single corners. Which run failed
changed with every change of the circuit or of the starting guesses, so no
one set of guesses held. Two changes together converged every case that had
failed: the pin includes carry starting guesses (``.nodeset``, written by
``tools/pins.py``) for ipr, vpr, every stack gate and the OTA's loop, each
referred to vdd/2 as the solution is, and the configurations no longer set
``noopiter``, so Newton first tries the guesses directly before it falls
back to gmin stepping.

**Replica loop at fs_cold.** The eight replica followers and the larger vpr
units loaded vpr with about 7.5 pF of gate, while the vpr diode carries only
one follower's current (0.25 nA at fs_cold). Its pole fell near the loop's
crossover, and the margin at fs_cold fell from 73.4 deg to 47.3 deg
(crossings configuration, replica bench). The vpr units are back at
1 um / 10 um and the diode is two units, so its pole sits about four times
higher. A four-unit diode also worked (71.1 deg at fs_cold), but xctl then
sank four follower currents into vref, which lifted vref 6 mV above vrefc
and the output 15 mV above vmid.

**Model fit at three corners.** The model bench failed at ss_cold, ss_hot
and ff_hot: no shift_max matched the transistors' mean shift at 6 mVpp. The
model's saturation (x_sat, fitted to the drift) acted on the whole swing x,
so at 40 Hz it rectified the signal as well, and at ss_cold it alone gave
53 mV at 6 mVpp against the transistors' 41 mV. The saturation now acts on
the slow swing only (the same 5 Hz split that the rectified shift uses), so
x_sat carries the drift and rectify and shift_max carry the signal.

**Leakage drop and device conductance.** The op bench used to compute the
device conductance from ipr, which could not fail when the replica left its
region, and judged leakage only at the summing nodes. It now reads the gds
of all 32 stack devices at the operating point, prints the least as
pr_device, and weights every stack node's pin current by the resistance from
that node to the stack's far end (``benches/leakage_op.inc``, written by
``tools/pins.py``).

**Planted faults.** The replica fault (20 replica devices in place of 200)
no longer gives a verdict: under it the followers carry ten times their
current, and one of its 80 ac runs (ss_hot, sample 8) fails the operating
point, so hp_corner reads as an error rather than a miss. It stays listed
in ``signoff/pending``. Newton's first iterate diverges into NaN there, and
every later method starts from it. Copies of that run converged with the
stack gates guessed at vdd/2 + 0.03 V, + 0.09 V or + 0.12 V instead of
+ 0.06 V, with no gate guesses, or with ``noopiter``, and failed with
``itl1`` at 50, 100 or 300 (ngspice on the run's deck). ``noopiter`` in
the ac bench then converged sample 8 but failed ss_hot sample 3 under the
fault and ss_cold sample 17 of the unfaulted amplifier (``signoff sim`` of
the ac bench with 20 samples at the four corners, on copies). Which run
fails moves with every change of the guesses or options, so none was
kept. A second circuit fault comes with the tap:
``tests/faults/stack_untapped.patch`` returns PR_n to shifted instead of the
tap, and the mean_shift row catches it (70.4 mV at tt and 57.0 mV at
ss_hot against 35 mV, ``signoff run`` of the fault). Since the row misses
at tt without the fault too, signoff gives no verdict on it, and it is
listed in ``signoff/pending``.

**Rest of the mean shift.** The THD bench took the output's rest as
v(out) at t = 0, the operating point that the pins hold. Once the pins
open, the stacks' leakage drops settle with the high-pass time constant and
move the output by themselves, 3.9 mV downward by 1.5 s to 2 s at tt
(50 us steps, as the bench then ran). The row therefore subtracted that settling from the shift that the signal
causes and read 33.2 mV where the shift is 37.1 mV. The model bench took its
transistor mean shifts against the same pinned level. Both benches now run
the same deck without signal over the same window, take the rest from it,
and print its drift from the pinned start beside the shift (thd_rest_drift,
model_rest_drift). The mean_shift row is 37.0 mV at tt and 23.0 mV to
32.6 mV at the other corners (``signoff run signoff/moobia.toml``), and the
crossings configuration prints 35.3 mV to 40.6 mV at six of its seven
corners. The row misses at tt and is listed in ``signoff/pending``. The
stack fault, which that row catches, then gives no verdict and is listed
as well.

The output level of either run moves with the time step by up to 1 mV, and
not in one direction, because the error builds up over the slow settling.
The rest at tt lay at 603.67, 603.16, 603.64, 602.72 and 603.43 mV at
50 us, 100 us, 200 us, 500 us and 1 ms (ngspice on copies of the run deck
without signal, 2 s each). Both runs therefore take one step, and their
difference holds within 0.03 mV. At 50 us the two runs take twice the time
of the one 50 us run before. At 100 us they take about that time, so the
THD bench now runs at 100 us. The table below compares the two steps
(``signoff sim`` of copies of the THD bench, OTA extracted).

=========  ====================  ====================  ====================
Corner     Mean shift (mV)       Drift without         THD (%)
           50 us / 100 us        signal (mV)
=========  ====================  ====================  ====================
tt         37.06 / 37.03         -3.88 / -4.38         0.2003 / 0.1995
ss_cold    28.94 / 28.91         -2.35 / -2.39         0.1579 / 0.1602
ss_hot     23.03 / 23.03         -3.34 / -3.35         0.0995 / 0.0954
ff_hot     32.59 / 32.57         -6.39 / -6.99         0.1856 / 0.1874
=========  ====================  ====================  ====================

THD moves by 4% of itself at most, against a row at 1%. The dynamic-range
search and the model bench keep 50 us, since their transients are 0.55 s
long and the search judges THD near 1%. ngspice's ``reset``, which the deck
needs after ``alterparam``, drops the ``save`` list, so the first version
of the deck saved every node in its second run. Each run now saves after
its reset.

**R waves of the model in the rising record.** In the ten-second record with
the offset rising, the model's R waves come out 1.8 to 2.4 points smaller
than the transistors' (for example -3.9% against -1.5% at ss_cold), while
the falling record agrees within 0.5 points, and the row
model_record_r_wave (2 points) misses. Two changes were tried. Moving the
saturation onto the slow swing (above) took the row from 21 points to
2.4 points. Letting the saturation see only the swing below 1 Hz, so that
an R wave could not move it, changed the rising record's R-wave error by
less than 0.1 point at tt and ss_cold (-3.82% and -3.91% against -3.91% and
-3.99%, ``signoff sim`` of the model bench on a copy), so it was not kept.
With the first attempt of section 5.1 these were three recorded attempts.
The R-wave error held one value on every beat of the record (-1.54% on the
transistors against -3.99% on the model at ss_cold), so it came from the
level the rising drift holds the output at, about 108 mV above rest, and
not from the drift's slope. There the stacks sit on the saturated side of
their law, and their incremental conductance is lower than at rest
(exp(-a k V / UT), about 0.6 with half of that level across PR_n at 0 C,
against 0.57 for the fitted model's law at ss_cold). The R wave
droops through the high-pass with that conductance. The model restored
every fast swing with its conductance at rest, so its R waves drooped
about 2.4 points more. The restoring term now takes the slope of the
saturation law at the slow level for the fast swing (section 5), which
adds no rectification of its own. The rising record's R-wave error became
-1.53% against -1.56% at ss_cold, and the row model_record_r_wave is
0.50, 0.43, 0.31 and 0.62 points at tt, ss_cold, ss_hot and ff_hot
(``signoff sim signoff/moobia.toml model`` at each corner, OTA extracted,
with the record sources of section 7), set by the falling record except at
ff_hot, where the rising record's R waves still come out 0.62 points
smaller on the model.

7. Sign-off run time
--------------------

CI runs ``signoff run`` on the three configurations one after another, and
aims at 30 minutes on eight cores. Before the changes below, the run of
``signoff/moobia.toml`` took 1498 s (benches 1219 s, faults 279 s) and CI
1962 s. signoff runs the benches' corners and samples side by side on the
eight cores, so a configuration's time follows the CPU time of all its runs
together, plus the tail of the runs that start last. The table below gives
each bench's time at the four corners together, from the run folders of
``signoff run signoff/moobia.toml`` after the changes, and the bench's time
at tt before them (``signoff sim`` of that bench alone, with other runs
sharing the machine).

==============  ============  ==================  ==================
Bench           Runs          Four corners (s)    tt before (s)
==============  ============  ==================  ==================
model           4             1797                605
dr              4             1133                477
power_up        4             1043                244
function        4             699                 285
thd             4             686                 155
ac              84            511                 not measured
drift           4             316                 68
booster         4             185                 56
step            4             185                 37
loop            4             112                 52
others          21            336                 10 to 27
==============  ============  ==================  ==================

Three changes brought the run of ``signoff/moobia.toml`` to 1283 s to
1315 s over two runs (benches 922 s and 940 s, faults 360 s and 374 s).
The model bench, the longest, starts 443 s into the run, as the order of
the locked rows allows, and ends the benches' phase, so that phase cannot
end much before 900 s.

* The dynamic-range search interpolates THD against amplitude on log-log
  axes (``moobia/search.py``) between 4 mVpp, the THD row's amplitude, and
  10 mVpp, which asks for more swing than the output has. It needs four to
  six transients where the bisection from 2 mVpp to 40 mVpp needed eight,
  and it returns the crossing interpolated within its last bracket. The
  dynamic range is 56.4 dB at tt against 56.6 dB from the bisection, whose
  middle of the bracket lay 2% above the interpolated crossing there.
* Every corner of a PWL source is a breakpoint, after which ngspice steps
  short, so the ECG records' sources keep only the points that a straight
  line cannot replace within 50 nV (2842 of 10001 in the 60 beats a minute
  record). The two transistor records at tt take 80 s and 104 s in place
  of 189 s and 192 s (``signoff sim`` of the model bench at the four
  corners side by side, before and after), and the R-wave errors moved by
  0.05 points at most. At 20 nV they took 110 s and 133 s.
* The function bench samples one signal period after one settling period
  (50 ms in place of 75 ms). The gain at tt is 40.0852 dB against
  40.0849 dB, and the run takes 213 s in place of 285 s (``signoff sim`` at
  tt).

The planted faults start together after the benches, and each fault's runs
take a share of the cores. The stack fault's four THD runs (149 s to 214 s)
went two at a time, so they set that phase at 343 s to 374 s, against 279 s
before.

In ``signoff/crossings.toml`` the THD and drift rows now come first, since
the runs start in the order of the rows that use them. That run took 227 s
against 262 s.

These were tried and dropped:

* Benches listed longest first. The runs start in the order of the rows
  that use them, the locked rows first, so the model bench still started
  447 s into the run.
* The stack fault listed first. Its THD runs still went two at a time
  (faults 346 s).
* The model bench's transistor runs four at a time. At the four corners
  that makes sixteen processes beside signoff's own eight, power_up runs
  took 467 s in place of 240 s, and the benches 952 s against 922 s.
* THD transients with 100 us steps (``signoff sim`` of a copy of the THD
  bench at the four corners, 80 s to 117 s a run). THD moved by 0.4% to 4%
  of itself, and the mean shift at tt, then taken against the pinned start,
  fell from 33.18 mV to 32.64 mV. Against the same deck without signal at
  the same step the shift holds within 0.03 mV, so the THD bench now runs
  at 100 us with that second run (section 6.4).

The THD bench now runs twice, without and with signal (section 6.4), at
100 us steps. On the machine where the steps were compared, its two runs
took 415 s to 507 s a corner at 100 us and 740 s to 854 s at 50 us
(``signoff sim`` of copies, eight runs at once). There the whole of CI
took 3173 s, with the moobia benches at 1973 s, its faults at 673 s and
the crossings at 383 s. That machine ran the model bench about 2.4 times
slower than the one behind the table above (1049 s to 1152 s a corner,
``signoff sim`` of the four corners at once, against 1797 s for the four
corners together there), so the two sets of times cannot be compared one
to one.

The power_up bench keeps its 60 s at 1 ms steps, since longer steps let one
divergent Newton step end the run (section 3.4).
