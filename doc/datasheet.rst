.. ----------------------------------------------------------------------------
.. datasheet.rst: MOOBIA biopotential front-end amplifier
.. ----------------------------------------------------------------------------

MOOBIA biopotential front-end amplifier
=======================================

1. Description
--------------

MOOBIA is a capacitively coupled amplifier for ECG and EEG electrodes on IHP
SG13G2. Two 20 pF MIM capacitors couple the electrodes into a single-ended
current-mirror OTA with a 200 fF feedback capacitor, so the midband gain is
40 dB. Controlled pseudo-resistors set the DC level and a high-pass corner
between 0.65 Hz and 1 Hz at the four sign-off corners (at 0 C with typical
or bcs capacitors it passes 1 Hz, section 6), and the OTA drives the 2 pF
sampling capacitor of an ADC directly. Each pseudo-resistor is a stack of
eight sg13_hv_nmos pairs whose gates follow their middle nodes, and a replica
loop sets the stack's conductance from a reference current derived from the
1 uA bias current. The inverting stack returns to a tap halfway between the
output's level-shifted copy and a copy of the reference, so it sees half the
output swing. A 5 mV/s electrode drift in either direction on either
electrode then keeps the output within 0.2 V of rest. The OTA is drawn, and every transistor figure below is
simulated with its extracted netlist. The other three blocks are simulated
as schematics. A Verilog-A model of the whole amplifier (``model/moobia.va``)
is fitted to the transistors at each corner and carries ten-second ECG
records (section 7).

2. Pins
-------

The table below lists the pins of the top level ``moobia``.

=======  =========  ====================================================
Pin      Direction  Function
=======  =========  ====================================================
vdd      supply     1.08 V to 1.32 V
vss      supply     ground
inp      input      non-inverting electrode, DC offset blocked by Cin
inn      input      inverting electrode
out      output     vmid + 100 (inp - inn), drives the ADC's 2 pF directly
ibias    bias       1 uA sunk by the system's bias generator
=======  =========  ====================================================

3. Operating conditions
-----------------------

The amplifier is specified over the conditions below. The corners of the
sign-off combine them as tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C), ss_hot
(ss, 1.08 V, 70 C) and ff_hot (ff, 1.32 V, 70 C), with the passives at their
worst or best case to match.

==========================  ========================================
Condition                   Range
==========================  ========================================
Supply                      1.08 V to 1.32 V
Temperature                 0 C to 70 C
Bias current                1 uA into ibias
Electrode source            51 kOhm parallel with 47 nF, 50 mV offset
Load                        ADC sampler, 2 pF through a transmission gate
==========================  ========================================

4. Electrical characteristics
-----------------------------

The figures below are from ``signoff run signoff/moobia.toml`` on the
transistors, with the OTA drawn and extracted and the other three blocks
simulated as schematics (as read from the run folder's netlists). Where 20
mismatch samples were run, the range covers them. The model's figures are
in section 7.

====================================  ====================  ========================  =====================
Figure                                tt                    All four corners          Limit
====================================  ====================  ========================  =====================
Gain at 40 Hz                         40.08 dB to 40.10 dB  40.06 dB to 40.10 dB      39 dB to 41 dB
High-pass corner                      0.86 Hz to 0.96 Hz    0.675 Hz to 0.976 Hz      0.65 Hz to 1 Hz
Low-pass corner                       15.3 kHz to 15.8 kHz  11.7 kHz to 15.8 kHz      at least 1 kHz
Input noise, 1 Hz to 250 Hz           3.45 uVrms            3.22 uVrms to 3.88 uVrms  at most 4 uVrms
THD, 4 mVpp at 40 Hz, after 2 s       0.20%                 0.095% to 0.20%           at most 1%
Output mean shift at 4 mVpp, 1.5 s    37.0 mV               23.0 mV to 37.0 mV        at most 35 mV
to 2 s
Output mean without signal over the   -4.4 mV               -7.0 mV to -2.4 mV        none
same window, from its pinned start
Output peak at 4 mVpp, from vmid      242 mV                227 mV to 245 mV          none
Dynamic range                         56.4 dB               55.8 dB to 57.3 dB        at least 50 dB
Supply current, ibias included        11.55 uA              tt only                   at most 14 uA
Gain through the ADC sampler          40.09 dB              40.07 dB to 40.10 dB      39 dB to 41 dB
Phase margin, switch closed and open  78.8 deg, 72.5 deg    at least 70.6 deg         at least 60 deg
Replica loop phase margin             87.5 deg              83.4 deg to 88.7 deg      at least 60 deg
Booster loop phase margin, worse      72.0 deg              62.5 deg to 73.4 deg      at least 60 deg
Stack device conductance, least       42.2 pS               36.9 pS to 44.8 pS        at least 0.1 pS
Stack leakage drop, worse stack       0.34 mV               0.10 mV to 2.55 mV        at most 10 mV
Settling after power-up               3.58 s                3.27 s to 4.17 s          at most 60 s
Recovery from 20 mV steps             1.74 s                1.53 s to 2.18 s          at most 5 s
Output excursion, 5 mV/s drift        106 mV                99 mV to 143 mV           at most 200 mV
sum_p against vref in that drift      27.6 mV               27.6 mV to 31.3 mV        at most 60 mV
Supply rejection at 50 Hz             80.4 dB               80.4 dB to 81.6 dB        at least 60 dB (goal)
Noise efficiency factor               7.35                  tt only                   at most 5 (goal)
Folded noise, 1 kS/s ADC              6.00 uVrms            at most 6.93 uVrms        none
Folded noise, 4 kS/s ADC              4.04 uVrms            at most 4.60 uVrms        none
Output rest level against vmid        7.6 mV                2.8 mV to 18.2 mV         none
====================================  ====================  ========================  =====================

The output mean shift is taken against the same transient without signal
(section 6.1). It misses its 35 mV row at tt, which is listed in
``signoff/pending``.

The folded noise is the in-band noise, referred to the input, after ideal
sampling at the ADC rate. It is an estimate from ``.noise``, because ngspice
has no periodic noise analysis. The output rest level sits above vmid by
twice the offset between the two reference followers, because the tap
divides the output's level by two. The replica loop's control device sinks
its current into vref, which lifts vref against vrefc most at ff_hot.

5. Typical curves
-----------------

The gain and phase from the differential input to out at the nominal corners
are shown below (``make plots``: the ac bench at each corner without
mismatch, OTA extracted).

.. image:: gain.png

The input-referred noise density at the same corners, from the noise bench,
is shown below.

.. image:: noise.png

THD at 40 Hz against the differential input amplitude is shown below. The
points are the four to six transients of the dynamic-range search of the
sign-off run (0.55 s each, OTA extracted). The distortion rises steeply
above about 6 mVpp, where the output mean, lifted by the stacks'
rectification, meets the compression of the output stage. These transients stop before the mean
has settled, while the THD row of section 4 is taken after 2 s.

.. image:: thd.png

The ECG records of section 7.1 at tt are shown below (model bench of the
sign-off run), each through the transistors and through the model: the
record at 60 beats a minute with the offset rising (upper) and the record at
120 beats a minute with the offset falling (lower).

.. image:: ecg.png

The drawn OTA is shown below (``make layout-picture``). It measures 513.9 um
by 149.6 um and passes the kit's DRC deck with no error and LVS.

.. image:: ota_layout.png

6. Application information
--------------------------

The output rests at vdd/2 and stays linear (open-loop gain above 92 dB) over
vdd/2 +/- 0.2 V at every corner, which a 4 mVpp differential input fills.

The stacks conduct more readily when their nodes sit below vref than above
it, because all stack devices share the substrate and the body effect lowers
the current of the devices that sit high. A 40 Hz signal is therefore partly
rectified, and the output mean rises by 23.0 mV to 37.0 mV for a 4 mVpp
input, settling with the high-pass time constant, and by 35.3 mV to 40.6 mV
at six of the seven crossings of ``signoff/crossings.toml``. For the same
reason an electrode drift that drives the output upward (inn falling or inp
rising) is the slow direction. The inverting stack returns to a tap at half the output
swing, so it sees half of either effect, and the corner is held at 0.65 Hz
or more, where the stack carries the 110 fA of a 5 mV/s drift through 22 pF
(Cin at wcs) at no more than 0.16 V of output swing.

The table below gives the output's behaviour under the electrode cases, at
each corner. Each drift case is 10 s of 5 mV/s on one electrode (50 mV) and
30 s held, rising first and then falling back, and the figure is the
output's largest distance from rest. Each step is 20 mV on one electrode,
up and back after 6 s, and the figure is the slower time for the output to
return within 50 mV of rest. The common-mode step is 50 mV on both
electrodes, up and back, and the figure is the output's largest distance
from rest. The figures are from the drift and step benches of ``signoff run
signoff/moobia.toml`` (OTA extracted).

========================  ==========  ==========  ==========  ==========  ==============
Case                      tt          ss_cold     ss_hot      ff_hot      Limit
========================  ==========  ==========  ==========  ==========  ==============
inn drift rising          75.8 mV     81.8 mV     103.6 mV    75.6 mV     at most 200 mV
inn drift falling         105.8 mV    115.7 mV    142.8 mV    99.4 mV     at most 200 mV
inp drift rising          105.1 mV    115.0 mV    141.7 mV    98.8 mV     at most 200 mV
inp drift falling         75.6 mV     81.6 mV     103.4 mV    75.5 mV     at most 200 mV
sum_p against vref        27.6 mV     28.3 mV     31.3 mV     30.5 mV     at most 60 mV
Least tail voltage        0.364 V     0.247 V     0.340 V     0.505 V     at least 0.19 V
inn step, up and back     1.74 s      1.98 s      2.18 s      1.53 s      at most 5 s
inp step, up and back     1.71 s      1.95 s      2.17 s      1.51 s      at most 5 s
Common-mode step          3.6 mV      3.8 mV      3.8 mV      3.4 mV      none
Power-up settling         3.58 s      3.86 s      4.17 s      3.27 s      at most 60 s
========================  ==========  ==========  ==========  ==========  ==============

The non-inverting side restores through PR_p into Cin and Cf, about 50
times more slowly than the inverting side, so sum_p walks with a drift on
either electrode. PR_p is a copy of the PR_n stack on the same control
line, so the output does not follow that walk, and the common-mode step
moves it by less than 4 mV. The drift on fs_cold, the crossing where the
tail has the least room, leaves 0.224 V on the tail and sum_p within
26.2 mV of vref (crossings configuration).

The high-pass corner follows 1/UT, because the stack conductance is set by a
reference current derived from the 1 uA bias current. At the specified
corners the cold ones carry wcs capacitors and the hot ones bcs, so the
corner stays within 0.675 Hz to 0.976 Hz. Where cold meets bcs capacitors
(ff, 1.32 V, 0 C) it reaches 1.14 Hz with nominal devices and 1.07 Hz to
1.21 Hz over ten mismatch samples, and at tt, 1.2 V and 0 C six of ten
samples lie above 1 Hz, up to 1.055 Hz (``signoff sim`` of the ac bench).
Both are above the 1 Hz limit and listed in ``signoff/pending``.

Before the stacks were tapped, the drift on one electrode moved the output
by 193 mV to 283 mV within 2 s and a 4 mVpp input lifted its mean by 45 mV
to 69 mV, then measured from the pinned operating point. The first cut of
this design used uncontrolled MOS-bipolar stacks, whose high-pass corner
spread from 0.44 Hz at ff_hot to about 0.1 uHz at ss_cold. These figures
are kept in ``doc/design_notes.rst``.

6.1 Simulation of the top level
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In ngspice the operating point of ``moobia`` needs the stack pins. Each
stack node must be tied to its stack's far end for the operating point
only, by ``benches/pins_ac.inc`` (1e30 H inductors) for AC and noise
analyses and by ``benches/pins_tran.inc`` (switches that open within 1 ns)
for transients. Both files carry the starting guesses as well and are
written by ``make pins``. An ADC capacitor that floats behind an open
switch must be held in the operating point, with the sampler's reset switch
closed. Without the pins ngspice can settle on a state that no circuit
holds, with a stack node below ground and the output near 46 mV, and an AC
analysis run from it gives 1 dB to 8 dB of gain. A transient started there
leaves that state within about 1 ms. A transient started from the pinned
operating point leaves that point too, as the stacks' leakage drops settle
with the high-pass time constant, so an output level is compared with the
same transient without signal, not with the operating point.

7. Behavioural model
--------------------

``model/moobia.va`` models the whole amplifier between the pins of
``moobia``. It holds the midband gain, one high-pass and one low-pass pole,
a white and a flicker input noise source, the stacks' saturation while the
slow swing sits above rest (x_sat), their rectification of fast swings
(rectify, shift_max), a polynomial with a second and a third order term, and
soft output limits. OpenVAF compiles it (``make model``). Its structure and
fits are described in ``doc/design_notes.rst``, sections 5 and 6.4.

The model bench fits it at each corner from transistor runs of the whole
amplifier (OTA extracted) and then checks it against those runs. The fitted
parameters below are from ``signoff run signoff/moobia.toml``. The
transistors' mean shifts are taken against the same 0.55 s transient
without signal, whose output moves by -2.2 mV to -6.1 mV from its pinned
start over the last two periods (model_rest_drift). Every fitted figure is
met within its tolerance at every corner (model_fit, 0%).

==================================  ==========  ==========  ==========  ==========
Parameter                           tt          ss_cold     ss_hot      ff_hot
==================================  ==========  ==========  ==========  ==========
gain (V/V)                          101.00      100.97      100.87      100.99
f_hp (Hz)                           0.912       0.872       0.707       0.931
f_lp (kHz)                          15.5        15.1        11.9        15.5
white (nV/sqrt(Hz))                 44.5        39.0        50.7        54.1
flicker at 1 Hz (nV/sqrt(Hz))       1438        1345        1473        1611
a2 (1/V)                            -0.011      -0.007      -0.004      -0.011
a3 (1/V^2)                          0.018       -0.029      -0.014      0.014
x_sat (mV)                          179         159         202         241
rectify (1/V)                       1.89        1.41        1.10        1.65
shift_max (mV)                      982         168         163         5140
v_rest (V)                          0.608       0.543       0.546       0.678
v_low, v_high (mV)                  374, 385    331, 338    325, 335    369, 391
==================================  ==========  ==========  ==========  ==========

The table below compares the model with the transistors at each corner, in
the same runs. Each cell gives the model's figure, then the transistors'.
The noise is the integrated output noise from 1 Hz to 250 Hz (model_noise
row). The drift is the output excursion after 2 s of a rising 5 mV/s drift.
The drift, the mean shift at 4 mVpp and 6 mVpp and the THD at 6 mVpp are
matched by the fit, so they show the fit's residue.

======================================  ==============  ==============  ==============  ==============
Figure, model against transistors       tt              ss_cold         ss_hot          ff_hot
======================================  ==============  ==============  ==============  ==============
Output noise error (limit 15%)          +3.8%           +3.3%           +2.1%           +4.1%
Rising drift, 2 s                       101 / 101 mV    113 / 113 mV    137 / 137 mV    92 / 92 mV
THD at 4 mVpp                           0.13 / 0.20%    0.09 / 0.15%    0.05 / 0.09%    0.13 / 0.19%
THD at 6 mVpp                           0.41 / 0.41%    1.10 / 1.05%    0.68 / 0.69%    0.27 / 0.26%
Mean shift at 2 mVpp                    8.7 / 8.9 mV    6.2 / 8.3 mV    4.5 / 6.0 mV    7.6 / 7.8 mV
Mean shift at 4 mVpp                    33.9 / 34.9 mV  22.2 / 25.9 mV  16.8 / 19.2 mV  30.6 / 30.9 mV
Mean shift at 6 mVpp                    72.8 / 73.1 mV  41.7 / 42.7 mV  32.6 / 33.1 mV  68.4 / 68.5 mV
======================================  ==============  ==============  ==============  ==============

7.1 ECG records
^^^^^^^^^^^^^^^

The records are synthetic ECGs (``moobia/ecg.py``) with P, Q, R, S and T
waves and a 1 mV R wave, on a 50 mV differential electrode offset that moves
by 50 mV over ten seconds, fed through the 51 kOhm and 47 nF electrodes into
the ADC load. One record runs at 60 beats a minute with the offset rising to
100 mV, the other at 120 beats a minute with the offset falling to 0 mV.
Both run through the transistors and through the model, sampled every
1 ms. The excursion is the largest distance of the output from its rest.
The R-wave error is the R amplitude at the output (peak less the PR
segment) against 40 dB times the same measure at the input, worst over the
beats after the first 2 s. An output that moves between the PR segment and
the R peak adds to this figure, so a fast drift also shows as R-wave error.
The linear range is where the model's incremental gain stays within 1 dB of
its value at rest, and the headroom is its smaller side less the
excursion. The table below gives both records from the same runs, each cell
the model's figure and then the transistors'.

=========================================  ==============  ==============  ==============  ==============
Figure, model against transistors          tt              ss_cold         ss_hot          ff_hot
=========================================  ==============  ==============  ==============  ==============
Rising record, excursion (mV)              196 / 195       208 / 207       232 / 233       186 / 186
Rising record, R-wave error                -1.9 / -1.9%    -1.5 / -1.6%    -1.2 / -1.1%    -2.9 / -2.3%
Falling record, excursion (mV)             128 / 119       132 / 125       153 / 147       126 / 121
Falling record, R-wave error               -1.2 / -1.7%    -1.2 / -1.6%    -0.7 / -1.1%    -1.3 / -1.7%
Linear range below, above rest (mV)        352, 363        308, 315        302, 313        348, 369
Headroom, transistors (limit 0 mV)         157             101             69              161
=========================================  ==============  ==============  ==============  ==============

Both records stay inside the linear range at every corner on the
transistors, with R-wave errors of 2.3% at most against the 10% row. The
model follows the excursions within 7.2% (model_record_excursion) and the
R-wave errors within 0.61 points (model_record_r_wave, at most 2 points).
While the rising drift holds the output about 0.1 V above rest, the stacks
sit on the saturated side of their law, where their incremental
conductance is lower, and the R waves droop less through the high-pass.
The model restores a fast swing with the slope of its saturation law, so it
follows that too.

8. Changes from the original technique
--------------------------------------

The capacitive-feedback amplifier with MOS-bipolar pseudo-resistors was first
built in a thick-oxide process at a much higher supply. The changes below
carry it to SG13G2 at 1.2 V.

==================================  ==================================================================
Change                              Reason
==================================  ==================================================================
Input pair is sg13_hv_pmos          sg13_lv_pmos leaks 9 pA to 220 pA of gate current at 2 uA, more
                                    than a pseudo-resistor can carry below a 1 Hz corner
Other devices are sg13_lv, except   low threshold for the 1.08 V supply
the stacks and their followers
Pseudo-resistors are stacks of      each pair sees an eighth of the voltage across the stack, which
eight pairs                         keeps every pair near its small-signal conductance
Stack devices are sg13_hv_nmos      no stack node is a well, since an n-well leaks about 0.16 pA at 70 C,
with driven gates                   and thick oxide draws no gate current into the stack
Gates set by a replica loop         the conductance follows a reference current, not the threshold, so
                                    the corner stays within 0.65 Hz to 1 Hz at the sign-off corners
Inverting stack tapped at half      the substrate's body effect caps the stack's current when its
the output swing                    nodes rise, so a stack that sees the whole swing could not carry a
                                    rising drift and rectified the signal
Summing nodes sit Vshift below      the thick-oxide pair needs up to 0.66 V of source-gate voltage,
vdd/2, set by two matched           so the inputs must sit low while the output rests at mid-rail
source followers
Mirror loads are long stacks        thin-oxide flicker noise, which falls as 1/L at a fixed gm/ID
Output cascodes are regulated       sg13_lv_nmos reaches a gm/gds of only 35 to 70
Fixed 3 pF output capacitor         phase margin with the ADC switch open
==================================  ==================================================================
