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
between 0.52 Hz and 0.92 Hz at every corner, and the OTA drives the 2 pF
sampling capacitor of an ADC directly. Each pseudo-resistor is a stack of
eight sg13_hv_nmos pairs whose gates follow their middle nodes, and a replica
loop sets the stack's conductance from a reference current derived from the
1 uA bias current. The OTA is drawn, and every figure below is simulated with
its extracted netlist. The other three blocks are simulated as schematics.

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

The figures below are from ``signoff run signoff/moobia.toml`` (OTA extracted,
the other blocks schematic). Where 20 mismatch samples were run, the range
covers them.

====================================  ====================  ========================  =====================
Figure                                tt                    All four corners          Limit
====================================  ====================  ========================  =====================
Gain at 40 Hz                         40.08 dB to 40.10 dB  40.06 dB to 40.10 dB      39 dB to 41 dB
High-pass corner                      0.63 Hz to 0.82 Hz    0.52 Hz to 0.92 Hz        0.45 Hz to 1 Hz
Low-pass corner                       15.4 kHz to 15.7 kHz  11.8 kHz to 15.7 kHz      at least 1 kHz
Input noise, 1 Hz to 250 Hz           2.92 uVrms            2.82 uVrms to 3.22 uVrms  at most 4 uVrms
THD, 4 mVpp at 40 Hz, after 0.55 s    0.26%                 0.17% to 0.48%            at most 1%
Output mean shift at 4 mVpp           65 mV                 45 mV to 65 mV            none
Output peak at 4 mVpp, from vmid      267 mV                246 mV to 267 mV          none
Dynamic range                         56.8 dB               55.5 dB to 58.0 dB        at least 50 dB
Supply current, ibias included        11.37 uA              tt only                   at most 14 uA
Gain through the ADC sampler          40.08 dB              40.06 dB to 40.08 dB      39 dB to 41 dB
Phase margin, switch closed and open  78.8 deg, 72.4 deg    at least 70.5 deg         at least 60 deg
Replica loop phase margin             87.2 deg              82.0 deg to 88.8 deg      at least 60 deg
Stack device conductance              16.8 pS               13.6 pS to 20.8 pS        at least 0.1 pS
Settling after power-up               8.4 s                 7.9 s to 9.4 s            at most 60 s
Recovery from a 20 mV step            3.84 s                3.76 s to 4.50 s          at most 5 s
Output excursion, 5 mV/s drift, 2 s   201 mV                193 mV to 283 mV          at most 200 mV
Supply rejection at 50 Hz             82.7 dB               81.5 dB to 88.4 dB        at least 60 dB (goal)
Noise efficiency factor               7.03                  tt only                   at most 5 (goal)
Folded noise, 1 kS/s ADC              5.78 uVrms            at most 6.69 uVrms        none
Folded noise, 4 kS/s ADC              3.72 uVrms            at most 4.22 uVrms        none
Output rest level against vdd/2       1.3 mV                0.5 mV to 2.1 mV          none
====================================  ====================  ========================  =====================

The folded noise is the in-band noise, referred to the input, after ideal
sampling at the ADC rate. It is an estimate from ``.noise``, because ngspice
has no periodic noise analysis. The drift excursion misses its limit at tt,
ss_hot and ff_hot and is listed in ``signoff/pending`` (section 6).

5. Typical curves
-----------------

The gain from the differential input to out at the nominal corners is shown
below (``make plots``: the ac bench at each corner without mismatch, OTA
extracted).

.. image:: gain.png

The input-referred noise density at the same corners, from the noise bench,
is shown below.

.. image:: noise.png

The drawn OTA is shown below (``make layout-picture``). It measures 472.0 um
by 149.6 um and passes the kit's DRC deck with no error and LVS.

.. image:: ota_layout.png

6. Application information
--------------------------

The output rests at vdd/2 and stays linear (open-loop gain above 76 dB) over
vdd/2 +/- 0.2 V at every corner, which a 4 mVpp differential input fills.

The stacks conduct more readily when shifted falls below sum_n than when it
rises above it, because the body effect lowers the current of the devices
that sit high in the swing. A 40 Hz signal is therefore partly rectified,
and the output mean rises by 45 mV to 65 mV for a 4 mVpp input, settling with
the high-pass time constant. For the same reason a differential drift that
drives the output upward is the slow direction. A 5 mV/s drift moves the
output by 193 mV to 283 mV over 2 s (drift bench), so the output leaves the
+/- 0.2 V window at tt, ss_hot and ff_hot. A drift that drives the output
downward uses the stronger side of the stacks and is not run as a bench.

After the supply ramps from zero in 100 us, with every node starting at 0 V,
the output settles within 50 mV of vdd/2 in 7.9 s to 9.4 s (power_up bench).
After a 20 mV step on one electrode, which clips the output, it returns within
50 mV of its rest in 3.8 s to 4.5 s, the slower direction being the step that
clips the output high (step bench).

The first cut of this design used uncontrolled MOS-bipolar stacks. Its
high-pass corner spread from 0.44 Hz at ff_hot to about 0.1 uHz at ss_cold
(0.0035 Hz to 0.011 Hz over the samples at tt), and a 5 mV/s drift pushed the
output out of its linear range within 0.41 s at tt. These figures are kept in
``doc/design_notes.rst`` as the record of what the controlled stacks replaced.

7. Changes from the original technique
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
                                    the corner stays within 0.45 Hz to 1 Hz over process and temperature
Summing nodes sit Vshift below      the thick-oxide pair needs up to 0.66 V of source-gate voltage,
vdd/2, set by two matched           so the inputs must sit low while the output rests at mid-rail
source followers
Mirror loads are long stacks        thin-oxide flicker noise, which falls as 1/L at a fixed gm/ID
Output cascodes are regulated       sg13_lv_nmos reaches a gm/gds of only 35 to 70
Fixed 3 pF output capacitor         phase margin with the ADC switch open
==================================  ==================================================================
