# MOOBIA

MOOBIA is a capacitively coupled front-end amplifier for ECG and EEG on IHP
SG13G2, made to sit beside the ADC of a wearable patch chip. It gives 40 dB of
gain from a 1.08 V to 1.32 V supply over 0 C to 70 C. Controlled
pseudo-resistors, stacks of sg13_hv_nmos pairs whose conductance a replica
loop sets from a reference current, hold its high-pass corner between
0.65 Hz and 1 Hz at the four sign-off corners, although it passes 1 Hz at
0 C with typical or bcs capacitors. The inverting stack returns to a tap at
half the output swing, so it carries a 5 mV/s electrode drift in either
direction.

## 1. Block diagram

Each block is one hand-written SPICE subcircuit under `ip/`. The top level
`ip/moobia.spice` only connects them.

```
              Cin 20 pF   sum_n       Cf 200 fF
    inn o-------||-------+-----------||-----------+
                         |                        |
                         +--[PR_n stack]-- tap    |    tap: 10 MOhm to shifted,
                         |                        |    10 MOhm to vrefc
                         +---(-)\   level shifter |
                              ota >--> shifted    |
                                  |               |
                                  +---------------+-------o out --> ADC 2 pF
                         +---(+)/                 |
              Cin 20 pF  |  sum_p               === Cout 3 pF
    inp o-------||-------+                        |
                         +---||--- vss           vss
                         |  Cf 200 fF
                         +--[PR_p stack]--- vref <-- reference (vmid - Vshift)

    ibias o--> bias_mirror --> vbp vbpc vbn vbnc, ipr --> replica loop --> stack gates
```

The table below lists the blocks and their ports.

| Block | Ports | Contents |
|---|---|---|
| `input_network` | vdd vss inp inn sum_p sum_n out shifted vref vrefc ipr ctl | Cin, Cf, the rhigh tap between shifted and vrefc, two stacks of eight sg13_hv_nmos pairs with gate followers, the replica loop |
| `ota` | vdd vss inp inn out shifted vbp vbpc vbn vbnc | sg13_hv_pmos pair, stacked mirror loads, regulated output cascodes, level shifter, Cout; drawn in `layout/ota.py` |
| `bias_mirror` | vdd vss ibias vbp vbpc vbn vbnc ipr | mirror of the 1 uA bench current, cascode biases, the 215 pA reference current ipr |
| `reference` | vdd vss vbn vref vrefc | rhigh divider at vdd/2 (vmid), two matched level shifters (vref for PR_p and the replica, vrefc for the tap) |
| `moobia` | vdd vss inp inn out ibias | connections only; ties ctl to ipr |

`model/moobia.va` is the behavioural model of the whole amplifier, with the
same pins as `moobia`. OpenVAF compiles it (`make model`), and the model
bench fits its parameters to the transistors at each corner.

## 2. Results

The figures below come from `signoff run signoff/moobia.toml`. The
transistor rows are simulated with the OTA drawn and extracted and the other
blocks as schematics, as read from the run folder's netlists (signoff labels
every row "on the schematic" in a configuration of kind models). Gain and
both corners have 20 mismatch samples at each corner. The model rows come
from the Verilog-A model fitted at each corner by the model bench. The
worst corner is the corner and sample whose figure lies closest to its
limit.

| Row | Source | Limit | tt | Worst corner | Status |
|---|---|---|---|---|---|
| gain | transistors | 39 dB to 41 dB | 40.08 dB to 40.10 dB | 40.10 dB, tt | met |
| hp_corner | transistors | at most 1 Hz | 0.86 Hz to 0.96 Hz | 0.976 Hz, ff_hot | met |
| hp_min | transistors | at least 0.65 Hz | 0.86 Hz | 0.675 Hz, ss_hot | met |
| lp_corner | transistors | at least 1 kHz | 15.3 kHz | 11.7 kHz, ss_hot | met |
| noise | transistors | at most 4 uVrms | 3.45 uVrms | 3.88 uVrms, ff_hot | met |
| thd | transistors | at most 1% | 0.20% | 0.20%, tt | met |
| dynamic_range | transistors | at least 50 dB | 56.4 dB | 55.8 dB, ss_hot | met |
| supply_current | transistors | at most 14 uA | 11.55 uA | tt only | met |
| function_tt | transistors | 39 dB to 41 dB | 40.085 dB | tt only | met |
| function | transistors | 39 dB to 41 dB | 40.085 dB | 40.096 dB, ff_hot | met |
| stability | transistors | at least 60 deg | 72.5 deg | 70.6 deg, ff_hot | met |
| replica_stability | transistors | at least 60 deg | 87.5 deg | 83.4 deg, ss_cold | met |
| booster_stability | transistors | at least 60 deg | 72.0 deg | 62.5 deg, ff_hot | met |
| power_up | transistors | at most 60 s | 3.58 s | 4.17 s, ss_hot | met |
| model_noise | model against transistors | at most 15% | 3.8% | 4.1%, ff_hot | met |
| drift | transistors | at most 200 mV | 106 mV | 143 mV, ss_hot | met |
| drift_cm | transistors | at most 60 mV | 27.6 mV | 31.3 mV, ss_hot | met |
| drift_tail | transistors | at least 0.19 V | 0.364 V | 0.247 V, ss_cold | met |
| mean_shift | transistors | at most 35 mV | 37.0 mV | 37.0 mV, tt | unmet |
| step_recovery | transistors | at most 5 s | 1.74 s | 2.18 s, ss_hot | met |
| stack_leakage | transistors | at most 10 mV | 0.34 mV | 2.55 mV, ff_hot | met |
| pr_device | transistors | at least 0.1 pS | 42.2 pS | 36.9 pS, ss_hot | met |
| record_headroom | transistors | at least 0 mV | 157 mV | 69 mV, ss_hot | met |
| record_r_wave | transistors | at most 10% | 1.9% | 2.3%, ff_hot | met |
| model_record_excursion | model against transistors | at most 15% | 7.2% | 7.2%, tt | met |
| model_record_r_wave | model against transistors | at most 2 points | 0.51 | 0.61, ff_hot | met |
| model_fit | model against transistors | at most 15% | 0% | 0%, every corner | met |
| nef (stretch) | transistors | at most 5 | 7.35 | tt only | unmet |
| psrr (stretch) | transistors | at least 60 dB | 80.4 dB | 80.4 dB, tt | met |

The drawn OTA alone passes `signoff run signoff/ota.toml`: the kit's DRC
deck with no error, LVS, extraction, and a phase margin of 70.6 deg to
74.7 deg in the amplifier's capacitor network. `signoff run
signoff/crossings.toml` holds the operating point, the replica loop, THD and
the non-inverting drift at seven corners that the lock leaves out, and
prints the high-pass corner there.

![OTA layout](doc/ota_layout.png)

Before the inverting stack was tapped, the same run gave a drift of 201 mV
at tt and 283 mV at ss_hot, a mean shift of 45 mV to 69 mV at 4 mVpp (from
the pinned operating point), and a
high-pass corner of 0.52 Hz to 0.92 Hz, with the ten-second records through
the model alone leaving the linear range at tt, ss_cold and ss_hot (-48 mV
of headroom at ss_hot). Noise was then 2.92 uVrms at tt and 3.22 uVrms at
ff_hot, and the supply current 11.37 uA.

What is not met is listed with its reason in `signoff/pending`, which CI
prints: the mean shift at 4 mVpp (37.0 mV at tt against the same transient
without signal, limit 35 mV), the stack fault, which that row can no longer
judge, the high-pass corner at the cold crossings (above 1 Hz at 0 C with
typical and bcs capacitors), the replica fault, which fails the operating
point in one of its 80 ac runs and so gives no verdict, and the stretch row
nef.
The datasheet is `doc/datasheet.rst`, the design's failures and hazard runs
are in `doc/design_notes.rst`, and the review findings with the run that
covers each are in `doc/design_review.rst`.

## 3. Sign-off and tests

The project needs the `signoff` tool, ngspice with the kit's OSDI models,
OpenVAF, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

The main job runs the whole amplifier with its ADC sampler at tt and prints
its gain:

```
make
```

The tests run the measurement code's unit tests and then `signoff run` on
every configuration in `signoff/`:

```
make test
```

Other targets are `make sim BENCH=ac CORNER=ff_hot` (one bench at one corner),
`make layout` (the OTA's GDS under `build/layout`), `make kit-rules` (the
project's own check of LU.b and the wide-line spacing on the drawn OTA),
`make lvs-kit` (the kit's KLayout LVS deck on the drawn OTA),
`make layout-picture`, `make gmid` (gm/ID tables of the kit's devices under
`build/gmid`), `python3 tools/pr_sizing.py` (the device figures behind the
pseudo-resistor choice), `make pins` (the benches' operating-point pins,
their starting guesses and the op bench's leakage sum, written from
`ip/input_network.spice`) and `make plots` (the datasheet's curves). `make`
and `make sim` write to `build/function` and `build/sim`, so the records of
the last `signoff run` stay under `build/signoff`. `.ci/run` makes a virtual
environment under `build/venv` (with the machine's site packages) and
installs numpy, pytest, matplotlib and gdstk into it from the package
registry, and the klayout module too where the machine does not have it.
The measurement code needs no scipy, so none is installed.
