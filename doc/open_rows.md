# Rows not met yet

Two binding rows are still missed on the schematic. Each stays in `signoff/pending` with its figure. The attempts
below were all simulated on the schematic of the whole channel with the project's own benches.

## Input noise (16 fC rms at every corner)

| attempt | what we changed | figure | why it fell short |
|---|---|---|---|
| 1 | first integration of the blocks | 29.4 fC at tt (noise bench) | the shaper's second stage and the 100 kohm tap filter of VCM2 (with 2 pF) in the bias dominated |
| 2 | 10 to 20 pF on every bias tap, output cascodes in the range split, shaper with a 20 ns output pole | 14.7 to 24.5 fC, worst ff_hot (whole sign-off) | the 1/f noise of the range split's cascode-bias mirror, across its replica resistor, moved the high idle sink (12 fC alone) |
| 3 | long bias mirrors and 10 pF on the sink-cascode gate, sink units 10/10 um, each shaper filtering its own VCM and VCM2 through 1 Mohm | 13.2 to 19.0 fC, met at tt, ss_cold and ss_hot, 16.8 at ff_cold, 19.0 at ff_hot (whole sign-off) | the array's shot noise at I_Q = 136 uA (about 12 fC) and the shaper's second-stage pair and resistors (about 11 fC at ss_hot) are left, and the fast corners have the lowest gain (5.84 mV/pC) |

A wider second-stage pair (640 um) gave 18.7 fC at ff_hot and a longer one (1.2 um) 19.7 fC (noise bench), so the
pair's size is not the lever. Next we lower I_Q towards 100 uA, which brings the array and sinks near 10 fC, and cut
the second stage's high-frequency noise gain.

## Supply ripple at 3 MHz (32 fC at every corner)

| attempt | what we changed | figure | why it fell short |
|---|---|---|---|
| 1 | first integration of the blocks | 1128 fC at tt (ripple bench) | VREF_IN followed the supply through the regulating pair's gate-bulk capacitance, and the array had no output cascodes |
| 2 | pair in its own well, 50 pF on VREF_IN, output cascodes with a gate that follows the array gate, VCM 0.55 V, shaper output stage referred to ground | 31.9 to 39.2 fC (whole sign-off) | the array still coupled the supply into OUT_HI (33 uA/V at 3 MHz) |
| 3 | cascodes in wells tied to their sources, more loop gain at 3 MHz in the input buffer | 35.9 to 46.5 fC (whole sign-off) | with separate supplies, the range split's supply alone gives 39.9 fC at ff_cold; 1 pF added from the array gate to ground raises it to 61.2 fC |

The array gate follows the supply, so every bit of capacitance from it to ground (the input device's drain junction,
wiring) draws ripple current through the diode-side units, and the high units mirror it 1:1 into the shaper. About
21 fC per pF at 3 MHz. Next we keep the input device's drain capacitance off the array gate, or cancel its current.
The same sensitivity is why every row must be re-run with the extracted array.
