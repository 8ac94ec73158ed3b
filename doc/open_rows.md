# Rows that took several attempts

One binding row, the input noise, is still missed on the schematic and stays in `signoff/pending` with its figure.
The supply ripple at 3 MHz took four attempts and is met now. Every attempt below was simulated on the schematic of
the whole channel with the project's own benches. The last whole sign-off (the run named in the README, schematic)
gives 13.1 to 18.7 fC of noise, 16.6 at ff_cold and 18.7 at ff_hot, and 6.8 to 15.0 fC of ripple at 3 MHz.

## Input noise (16 fC rms at every corner): open

| attempt | what we changed | figure | why it fell short |
|---|---|---|---|
| 1 | first integration of the blocks | 29.4 fC at tt (noise bench) | the shaper's second stage and the 100 kohm tap filter of VCM2 (with 2 pF) in the bias dominated |
| 2 | 10 to 20 pF on every bias tap, output cascodes in the range split, shaper with a 20 ns output pole | 14.7 to 24.5 fC, worst ff_hot (whole sign-off) | the 1/f noise of the range split's cascode-bias mirror, across its replica resistor, moved the high idle sink (12 fC alone) |
| 3 | long bias mirrors and 10 pF on the sink-cascode gate, sink units 10/10 um, each shaper filtering its own VCM and VCM2 through 1 Mohm | 13.2 to 19.0 fC, met at tt, ss_cold and ss_hot, 16.8 at ff_cold, 19.0 at ff_hot (whole sign-off) | the array's shot noise at I_Q = 136 uA (about 12 fC) and the shaper's second-stage pair and resistors (about 11 fC at ss_hot) are left, and the fast corners have the lowest gain (5.84 mV/pC) |

A wider second-stage pair (640 um) gave 18.7 fC at ff_hot and a longer one (1.2 um) 19.7 fC (noise bench), so the
pair's size is not the lever. A fourth attempt lowered I_Q to 105 uA (IQREF 10.5 uA): 17.6 fC at ff_hot and 15.4 fC
at ff_cold (noise bench), with the input loop's phase margin at ss_hot down from 56 to 50 deg. It still misses at
ff_hot and leaves the plan's I_Q budget, so it was not taken. Next we cut the second stage's high-frequency noise
gain, and review a lower I_Q with it.

## Supply ripple at 3 MHz (32 fC at every corner): met

| attempt | what we changed | figure | why it fell short |
|---|---|---|---|
| 1 | first integration of the blocks | 1128 fC at tt (ripple bench) | VREF_IN followed the supply through the regulating pair's gate-bulk capacitance, and the array had no output cascodes |
| 2 | pair in its own well, 50 pF on VREF_IN, output cascodes with a gate that follows the array gate, VCM 0.55 V, shaper output stage referred to ground | 31.9 to 39.2 fC (whole sign-off) | the array still coupled the supply into OUT_HI (33 uA/V at 3 MHz) |
| 3 | cascodes in wells tied to their sources, more loop gain at 3 MHz in the input buffer | 35.9 to 46.5 fC (whole sign-off) | with separate supplies, the range split's supply alone gives 39.9 fC at ff_cold; 1 pF added from the array gate to ground raises it to 61.2 fC |
| 4 | 2 pF cap_cmim from VDD to IN, so the input device, not the array, carries the ripple charge of the array gate's capacitance to ground; input-loop compensation 60 pF | 6.8 to 15.0 fC at 3 MHz (whole sign-off) | met |

The array gate follows the supply, so every bit of capacitance from it to ground (the input device's drain junction,
wiring) draws ripple current through the diode-side units, and the high units mirror it 1:1 into the shaper: about
21 fC per pF at 3 MHz. The cancelling capacitor matches the drawn input device only as well as the kit's MIM and
junction corners track, and the extracted array will add its own gate capacitance, which is why every row must be
re-run with the extracted array.
