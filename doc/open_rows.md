# Rows that took several attempts

One binding row, the input noise, is still missed and stays in `signoff/pending` with its figure. The range ratio
holds its locked row at tt but misses at ss_cold and ff_hot in the mismatch runs away from typical, which are
recorded outside CI. The supply ripple at 3 MHz took four attempts and is met. Every attempt below was simulated on
the whole channel with the project's own benches: the first ones on the schematic, the ones since the array was
drawn with the unit array extracted and every other block as its schematic. Today's figures are those of the last
whole sign-off named in the README: 13.4 to 18.3 fC of noise (16.3 at ff_cold, 18.3 at ff_hot), 5.1 to 16.1 fC of ripple at 3 MHz, and a range
ratio of 49.20 to 50.74 at tt.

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

Since then each bench finds its corner's own trim code and the array is extracted; neither was an attempt on the
noise. At code 14 the fast corners read 18.25 fC (ff_hot) and 16.25 fC (ff_cold) in the whole runs at bc3159a, e377a53 and 292c50c,
about as at code 8 before, and the crossings with fast R and C miss the same way: 18.20 fC at ff_lowv_hot, 18.23 fC
at ss_fastrc_hot and 16.25 fC at ss_fastrc_cold (`make crossings` at ab41b84). The row waits for the re-planned noise budget.

### Noise by group at the worst corner, before the redesign

`make noise-breakdown CORNER=ff_hot` (rivaq/noise_breakdown.py, at commit 22d06af: the noise bench at ff_hot at its
own trim code 14, schematic with the unit array extracted, each device's output noise integrated from the noise1
spectra) against the noise budget that the redesign works to: 207 fC^2 (14.4 fC) on the schematic at the worst
corner and at the crossing ss_fastrc_hot, which leaves 10 % of the 16 fC row for extraction:

| group | fC^2 | fC | share | 1/f fC^2 | white fC^2 | below 10 kHz | budget fC^2 |
|---|---:|---:|---:|---:|---:|---:|---:|
| array units, diode side and high side | 129.6 | 11.38 | 38.9 % | 1.0 | 128.5 | 0.3 % | 100 |
| IN idle sinks, high idle sink, its cascode and bias | 37.7 | 6.14 | 11.3 % | 1.0 | 36.6 | 1.5 % | 25 |
| cascode-gate follower, sink line | 4.5 | 2.11 | 1.3 % | 0.1 | 4.3 | 0.0 % | 4 |
| regulating amplifier | 28.1 | 5.30 | 8.4 % | 4.4 | 23.7 | 0.0 % | 20 |
| shaper stage 1 (pair, loads, R1) | 31.0 | 5.57 | 9.3 % | 2.7 | 28.3 | 1.7 % | 18 |
| pole-zero resistors | 18.7 | 4.33 | 5.6 % | 0.0 | 18.7 | 0.1 % | 8 |
| shaper stage 2 (pair, loads, R2) | 61.5 | 7.84 | 18.5 % | 7.9 | 53.6 | 4.2 % | 20 |
| output RC | 5.6 | 2.36 | 1.7 % | 0.0 | 5.6 | 0.1 % | 3 |
| shaper reference filters (VCM, VCM2) | 11.1 | 3.33 | 3.3 % | 0.0 | 11.1 | 66.1 % | 4 |
| low range (low shaper, low unit, its cascode and idle sink) | 0.1 | 0.24 | 0.0 % | 0.0 | 0.1 | 36.3 % | - |
| bias and the rest | 5.3 | 2.29 | 1.6 % | 1.4 | 3.8 | 52.0 % | 5 |
| total | 333.1 | 18.25 | 100.0 % | 18.6 | 314.5 | 4.2 % | 207 (14.4 fC) |

The devices' powers sum to onoise_total squared within 0.003 %, and the total equals the noise bench's 18.25 fC. The
array line holds the high cascode too, the idle sinks' line the pedestal trim, the regulating amplifier the
common-gate device; the low shaper has a line of its own. Against the first measurement (351 fC^2 at code 8 with the
array as its schematic) the shaper's second stage reads 61.5 fC^2 against 71 and the pole-zero resistors 18.7
against 21; the rest agrees within a few fC^2. The same run at tt (code 8) gives 250.0 fC^2 (15.81 fC): array 99.8,
idle sinks 30.1, shaper stage 2 46.4, stage 1 21.6. The lines over their budget by the most: stage 2 (+41.5), the array
(+29.6), the idle sinks (+12.7), stage 1 (+13.0), the pole-zero resistors (+10.7), the regulating amplifier (+8.1)
and the reference filters (+7.1).

At the crossing ss_fastrc_hot (ss transistors, fast R and C, 1.08 V, 85 C; `signoff sim benches/crossings.toml
noise_breakdown --corner ss_fastrc_hot`, same commit, code 14) the total is 332.3 fC^2 (18.23 fC, as `make
crossings` read it): array 124.6, idle sinks 36.4, follower 3.4, regulating amplifier 29.0, stage 1 35.5, pole-zero
18.6, stage 2 63.8, output RC 5.5, reference filters 10.8, the rest 4.7. The array reads as at ff_hot although its
transistors are slow: I_Q follows the bias resistor, which is fast there.

The largest single devices in that run (each device's power integrated from the same table; run's folder
`build/noise-breakdown-ff_hot`): stage 2's PMOS input pair, xm2a and xm2b, 21.8 fC^2 each (43.6 of the stage's 61.5,
about 3.7 each of it 1/f); Rs of the pole-zero network (xrs, 2 kohm) 15.5; R2 9.9; the VCM2 filter's 1 Mohm 8.3; the
regulating amplifier's PMOS input pair 7.9 and 7.6; R1 7.2; stage 1's PMOS loads 6.5 and 6.1; stage 1's NMOS pair
4.3 and 4.2; the output resistor 5.5; each of the 50 high-side array units 1.4. Every lv PMOS in the kit carries the
thermal-noise factor 1.85 found for the array below, so the PMOS pairs and loads on this list give 1.85 times the
thermal noise of an NMOS at the same gm.

### Why the array gives more than 2 x 2qI_Q

Measured at ff_hot, the array's units put 129 fC^2 at the input, 1.67 times what 2 x 2qI_Q predicts at their
167 uA. `make array-noise` (bench `array_noise`, benches/array_noise.sp) holds the extracted array alone as the array
bench does, feeds its diode side from an ideal I_Q (a source that adds no noise) and prints the high output's
current noise per 2qI. At tt and at ff_hot (`signoff sim signoff/rivaq.toml array_noise --corner C`, I_Q 136.5 and
137.1 uA as the bench sets it):

| figure | tt | ff_hot |
|---|---|---|
| one high-side unit at 1 MHz, per 2q(I_Q/50) | 1.82 | 1.83 |
| of which channel thermal noise (source idid) | 1.27 | 1.28 |
| of which its correlated part (source igig) | 0.53 | 0.54 |
| one diode-side unit at 1 MHz, through the mirror | 1.78 | 1.80 |
| the whole output at 1 MHz, per 2qI_Q | 3.60 | 3.63 |
| the whole output at 10 kHz (1/f added) | 6.60 | 6.04 |
| mirror transfer at 1, 3.16 and 10 MHz | 0.99, 0.92, 0.60 | 0.99, 0.89, 0.53 |
| one diode-side unit at 10 MHz | 0.64 | 0.51 |

Each unit, in weak inversion at about 2.7 uA, gives 1.8 times the 2qI of an ideal weak-inversion device. The cause is
the kit's model card: the lv PMOS (`sg13g2_lv_pmos_psp` in `sg13g2_moslv_parm.lib`) sets PSP's thermal-noise factor
FNTO to 1.85, where the lv NMOS has 1.0. It is the model, not the operating point: one unit beside its diode (run by
hand at ff_hot, not kept) gave 1.89, 1.87, 1.82, 1.69 and 1.45 times 2qI at 0.3, 1, 3.4, 10 and 30 uA, falling only
as the unit leaves weak inversion. The 1/f noise is small in the shaper's band (a unit's flicker 0.014 times 2qI at
1 MHz). Both sides together give 3.6 times 2qI_Q in the band, 1.8 times the estimate; the channel-level 1.67 is a
little lower because the mirror's pole (the gate line's capacitance against the diode side's transconductance) rolls
the diode side's noise off above a few MHz, while the high side's own noise reaches the output unfiltered there.

So the array's budget line must be restated with the factor 1.8: at the measured 129 fC^2 for 167 uA, 100 fC^2 needs
I_Q at most about 129 uA at the worst corner, against the 135 uA of the plan, while INL at ss_hot wants at least about
119 uA there. The drawn array stays; the levers are I_Q's spread over the R corner, and the other lines of the budget.

## Range ratio away from typical (49 to 51 at mean +- 3 sigma): open at ss_cold and ff_hot

The locked row draws its 30 samples at tt. `make mismatch-corners` draws 30 at ss_cold and at ff_hot as well; every
figure below has the unit array extracted and, where no samples are named, is one run without mismatch at code 8.

| attempt | what we changed | figure | why it fell short |
|---|---|---|---|
| 1 | the channel with the extracted array, output stage of each shaper at 240 uA | 50.20 at tt and 51.11 at ff_hot without mismatch; whole sign-off at tt 49.27 to 51.05 (missed); 30 samples at ff_hot 51.96 | the mean sits above 50 and moves with the corner |
| 2 | output stage of each shaper at 480 uA (xml2, xmo2) | 50.07 at tt and 50.80 at ff_hot without mismatch; 30 samples 48.92 to 50.66 at ss_cold (mean 49.79), 49.96 to 51.42 at ff_hot (mean 50.69) | the spread of the mean over the corners is halved but not gone; mismatch alone takes 0.7 to 0.9 at 3 sigma |
| 3 | output stage at 720 uA (one run each, not taken) | 50.04 at tt, 50.73 at ff_hot without mismatch | a third more current moves ff_hot by only 0.07; the rest is elsewhere in the second stage |

Where the error comes from: at ff_hot and code 14 the two shapers' first-stage outputs swing 282.6 and 5.65 mV for
64 pC, a ratio of 50.00, while their outputs reach 424.5 and 8.28 mV, 51.25. The mirror and the first stages are
exact; the second stage and the output RC give a full-scale pulse 2.5 % more gain than a small one there (at 240 uA).
The second stage's loop gain at the signal's frequencies (about 2.7 MHz) is only about 25, and it is set partly by
the output stage, whose current the swing moves. Closing this needs more loop gain in the second stage at a few MHz
or a gain that does not follow the swing; the second stage is redesigned with the noise re-plan (its current and
impedance level), and the ratio at ss_cold and ff_hot is to be rerun there.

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
