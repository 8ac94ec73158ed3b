# Rivaq

Rivaq is a two-range charge channel for a silicon photomultiplier (SiPM) reading BGO scintillators in industrial
gamma spectrometry. It is built in IHP SG13G2 from sg13_lv MOS, rsil, rppd and cap_cmim only, runs from one supply of
1.08 to 1.32 V and works from -40 to 85 C.

The SiPM current is taken by a regulated common-gate buffer that holds the input at 0.20 V at idle; the input dips
slightly during high-range pulses and falls toward VSS at the 12 mA peak of the largest low-range pulses, where the
buffer's regulating amplifier runs out of range. A PMOS unit array (50 diode units, 50 high-range units, 1 low-range
unit on one gate) mirrors it 1:1 into the high range (1.28 to 76.8 pC) and 1:50 into the low range (64 pC to
3.84 nC). Each range has a CR-RC2 shaper with 120 ns peaking and a pole-zero that cancels the BGO's 300 ns decay, so
76.8 pC and 3.84 nC both give 0.48 V above a baseline near 0.25 V. A hysteresis comparator on the high range gives
the trigger, and a beta-multiplier bias with start-up feeds every block. A power-on timer (PON) holds the reference
filters pre-charged for about 160 us after the bias starts from a discharged chip (not after a short dropout:
"Start-up", below). A 4-bit trim, PED<3:0>, sets the high range's idle baseline to 0.25 V in steps of 0.48 mV.

```
 SiPM 100p    +-------------+        +----------------------------+ high +--------+ OUT_HI +-------+
 --||-- IN ---| rcg_buffer  |------->| range_split                |----->| shaper |---+--->| hyst_ |--> TRIG
              | NMOS CG +   |        |  unit_array (PMOS, drawn)   |      +--------+   |    | comp  |<-- VTH
              | reg. amp    |        |  50 in : 50 high : 1 low    | low  +--------+   |    +-------+
              +-------------+        |  cascodes, idle sinks       |----->| shaper |--------> OUT_LO
                     ^               |  ped_trim <-- PED3..PED0    |      +--------+    PZ3..PZ0 to both
                     |               +----------------------------+
              +------+------------------------------------------------------------------+
              | beta_bias: beta multiplier, start-up, PON timer -> bias currents, VREF_IN, VCM2, VCM |
              +--------------------------------------------------------------------------+
```

## Results

The figures below come from the whole sign-off run at commit 292c50c, `bash .ci/run` with an empty HOME in a fresh
clone (all five corners, 30 mismatch samples). It ended green: the channel SIGNOFF OPEN, with only the noise row
open and listed in `signoff/pending`, and the unit array SIGNOFF PASS. Every channel bench simulates the unit array as
drawn and extracted (Magic's capacitance extraction with each unit's fingers merged, `make extracted`) and every
other block as its schematic with estimated wire loads between the blocks; signoff labels such a netlist
"schematic". Noise, ripple, inl, both trains and the model each ran at their corner's own trim code: 8 at tt, 4 at
both ss corners and 14 at both ff corners. Every figure but the mismatch rows is the same as in the whole run at
e377a53, and every one but those and the stability margins as in the run at bc3159a, whose trains these are; the
mismatch rows moved in the fourth or fifth digit (KLU and the pedestal trim's new rule, below) and the worst
residual after the PED trim fell from 0.233 to 0.225 mV.

The whole sign-off (both configurations, as `make test` runs them) took 1146 s of wall time on 8 cores in that run,
with 138 CPU-minutes, within the 20 minutes: the channel's rows ended at 985 s and its two faults took the last
161 s; the array's sign-off, beside them, ended at 432 s; `.ci/run` took 20 min 11 s in all. The machine ran slower
than in the run at e377a53 (1004 s and 114 CPU-minutes for more work): the same deck of one mismatch sample took 47 s
alone on it during this work and 34 to 39 s after the run. Before the cuts below, the runs at bf76b4e, c318281 and
20b13aa took 1144, 1209 and 1147 s with 144 to 153 CPU-minutes on the slower machine: the 20 minutes were missed
once, by 9 s. Cut since then:
- the model bench runs its block simulations three at a time and every trim search its two end codes at once (the
  same decks); the ratio_units fault's model benches, which run last, took 79 to 100 s against about 150 s;
- the mismatch bench's pedestal trim reads the code that the design's step predicts second, one operating point a
  sample fewer, and the mismatch deck runs on KLU: the 30 samples at tt take 15.3 CPU-minutes against 20.5 (with
  the new rule; `signoff sim`, idle machine);
- the array bench starts its operating point from a nodeset on the gate: 9 Newton iterations against 243, about
  4 s less of a 9 s sample; the array's sign-off, 150 samples, had taken 1513 CPU-seconds (281 s alone);
- the array's sign-off runs at the channel's priority: at nice 10 its last samples waited behind the channel's
  faults and its own faults ran after them (run at 4f47184: the channel's sign-off 1104 s, the whole 1180 s).
The run at 20195fa, with the array at the channel's priority but without its nodeset, took 1235 s with 148
CPU-minutes, the array's whole work then falling within the channel's rows. The run at 292c50c has 54 s of margin
on the slower machine, and the next two, at e49fbee (documents only) and 1b376b0 (with the noise breakdown and the array noise bench, which
no row runs), took 1092 s with 130 CPU-minutes and 1051 s with 121, every figure the same; the last, at 93ac6b9 (three
small clean-ups with identical output), 1023 s with 123; on the machine of the run at e377a53 it would take about 900 s (an estimate, scaled
by the mismatch sample's times above). The run at 48f4bc3, before the stab sweep moved to the block fixtures, took 1347 s.
What the time went on and what was cut is in `doc/failures.md` ("Sign-off time").

The runs before bc3159a stopped in the simulator at comparator edges ('timestep too small'), first next to the
bench's bond-wire inductance, which the bench's supply no longer models. Such stops have not gone: the run at 005f8e7
stopped the detuned train at ss_hot at a comparator edge, from a deck that differed from the green one only in how
its 6 ns step was written. Any small change moves the stop from one run to another, the cause is not found, and a
run can fail on one at any corner (`doc/failures.md`). The decks of the trains, where the stops have come, are those
of bc3159a, and ngspice repeats a run exactly: every green run since has run the same trains. This is the sign-off's
main open problem.

Table as signoff wrote it for that run (`build/signoff/rivaq/spec/table.md`), rows in its order:

| row | limit | worst (corner) | range over the corners | status |
|---|---|---|---|---|
| Input noise, 100 pF SiPM (rms) | at most 16 fC | 18.25 (ff_hot) | 13.42 to 18.25 | missed at ff_cold (16.25) and ff_hot, pending |
| Supply ripple 3 mV at 1 MHz | at most 32 fC | 9.52 (ff_cold) | 3.90 to 9.52 | met |
| Supply ripple 3 mV at 3 MHz | at most 32 fC | 16.08 (ss_hot) | 5.43 to 16.08 | met |
| High-range INL, 1.28 to 76.8 pC | at most 0.5 % FS | 0.240 (ss_hot) | 0.044 to 0.240 | met |
| Range ratio at 64 pC, 30 samples at tt | 49 to 51 at 3 sigma | 49.21 to 50.73 | | met |
| High-range pedestal, 30 samples at tt | sigma at most 2 mV | 1.017 | | met |
| Comparator offset with pedestal, 30 samples at tt | sigma at most 0.6 pC | 0.370 | | met |
| Quiescent power, tt 1.2 V 27 C | at most 5 mW | 4.44 | | met |
| Full scale, 16-pulse train at tt | at most 5 % | 1.69 | | met |
| 16-pulse train at 500 kHz, both ranges | at most 2 % FS, one trigger a pulse | 0.66 (ss_hot) | 0.12 to 0.66 | met |
| Phase margin, every loop over its signal range | at least 45 deg | 55.84 (ss_hot) | 55.84 to 62.66 | met |
| Gain margin, every loop over its signal range | at least 10 dB | 11.93 (ff_cold) | 11.93 to 16.38 | met |
| Bias start-up after 1 us and 100 us ramps, channel loads | at most 10 us | 5.34 (ss_hot) | 3.32 to 5.34 | met |
| Model against transistors, high-range gain | at most 2 % | 0.20 (ff_hot) | 0.04 to 0.20 | met |
| Stretch: input noise | at most 8 fC | 18.25 | | missed (stretch) |
| Stretch: low-range INL by the model | at most 1 % FS | 0.444 (ss_hot) | 0.106 to 0.444 | met (stretch) |
| Train with the zero half a trim step short (own row) | at most 2 % FS | 0.98 (ss_hot) | 0.11 to 0.98 | met |
| Channel ready: both baselines within 1 mV (own row) | at most 20 us | 10.77 (ss_cold) | 5.91 to 10.77 | met |
| Pedestal after the PED trim, 30 samples at tt (own row) | at most 0.3 mV, every sample | 0.225 (sample 26) | 0.012 to 0.225 | met |
| The model's range ratio at 64 pC (own row) | 49 to 51 | 49.53 (ss_cold) | 49.53 to 50.48 | met |

The noise rows are the noise bench's `.noise` at OUT_HI integrated from 100 Hz to 1 GHz, referred to the input by the
gain of one 38.4 pC pulse (baseline to peak); the channel is DC-coupled, so a band reaching lower reads more.

Both planted faults were caught in that run (signoff: "faults 2 of 2 items passed"): with the start-up resistor
open the bias took 40 us at ss_cold (a lower bound: the record's length) and 10.32 us at ff_cold against 10 us;
with the low range given two units in schematic and layout, the model's range ratio fell to 24.8 to 25.3 at every
corner. The drawn unit array alone (`signoff/unit_array.toml`) ended SIGNOFF PASS in the same run: DRC clean, LVS
matched, the ratio rows at tt and at the four extreme corners met, both layout faults caught.

The corners are tt (1.2 V, 27 C), ss at 1.08 V with -40 C and 85 C, and ff at 1.32 V with -40 C and 85 C, with the
kit's slow resistors and capacitors at ss and fast ones at ff. The missed noise row and the range ratio away from
typical, with what was tried, are in `doc/open_rows.md`; the design review's cases and the runs that cover them are
in `doc/design_review.rst`; every design failure met on the way is in `doc/failures.md`; the datasheet is
`doc/datasheet.md`.

![16-pulse train at typical](doc/train_tt.png)

The train above (`make train` at commit cfc4eac, tt, unit array extracted, whose figures are those of the whole run at
e377a53; drawn from the run's record by `rivaq/plot_train.py`) interleaves both ranges; the 3.84 nC pulse at 30 us is
followed 2 us later by 1.28 pC, which is read and triggers once.

### Unit array layout

The unit array is drawn by `layout/unit_array.py` from the kit's `pmos` cell, one cell for each schematic unit
(196/1.3 um, 8 fingers). The 101 units sit in 7 rows of 15 with the low-range unit at the centre and four dummies at
the ends of the middle row. Diode-side and high-range units alternate as a checkerboard, so each side is a set of
point-symmetric pairs with its centroid on the centre. A full ring of dummies with every terminal on VDD surrounds
them, and ntap1 strips above and below every row tie the one NWell that covers everything. Every row has a Metal2
track for G and for each output over all its units, each unit's drains drop to their own track by Via1, and Metal3
trunks over the dummy columns join the tracks. The array is 249.3 x 251.4 um.

![unit array as drawn](doc/unit_array.png)

The array is signed alone by `signoff/unit_array.toml` (kind analog): DRC in the kit's KLayout deck (density and
antenna rules not run), LVS by Magic and netgen, Magic's capacitance extraction, the locked array_ratio row with 30
samples at tt and a row of our own with 30 samples at each of the four extreme corners, and the planted layout fault
(one high-range unit wired to D_LO), which LVS and the ratio row both catch.

Wiring capacitance from Magic's extraction, in fF:

| net | to VSS | to VDD | to G | to D_IN | to D_HI | to D_LO |
|---|---|---|---|---|---|---|
| G | 10 | 3755 | | 476 | 459 | 91 |
| D_IN | 0 | 449 | 476 | | 88 | 24 |
| D_HI | 0 | 451 | 459 | 88 | | 36 |
| D_LO | 3 | 139 | 91 | 24 | 36 | |

Every wire runs over the NWell, so almost nothing reaches the substrate. The NWell's junction to the substrate, a
capacitance from VDD to VSS, is not in the extraction. With wire resistance extracted as well (`parasitics = "rc"`,
one run at tt without mismatch) the array's ratio moved from 50.000 to 49.999.

Magic extracts one transistor a finger, dummies included: 1,224 devices for 101 units, on which a channel transient
ran 18 times slower than on the schematic. The channel's configuration therefore simulates the same extraction with
each unit's eight fingers merged into one device and the all-VDD dummies dropped, as LVS merges them, with every
wiring capacitor kept (`layout/merge_fingers.py`, `make extracted`, given to signoff as the array's `extracted`
netlist). The schematic's own wire estimates inside the array are gone; those between blocks stay. The 2 pF
capacitor that cancels the array gate's ripple charge was swept against the extracted array at ss_hot and ff_cold
(1.6 to 2.4 pF, `signoff sim`): the worst of the four ripple figures is least at 2.0 pF (15.9 fC), so it stays.

### Trim code of each bench

The noise, ripple and inl benches refer their figures to the gain, which the pole-zero trim moves, so each runs the
channel at its corner's own code. Each finds that code itself with the train's rule (the smallest tail at or below
baseline 2 us after 3.84 nC), on the high-range shaper alone fed as the range split feeds it
(`benches/shaper_bench.spice`): a search there takes 16 s of CPU time against 85 s on the whole channel (tt). The
train searches there too and takes its comparator threshold from the channel's own baseline at that code (an
operating point of the channel). The search brackets the code between 0 and 15 and narrows the bracket by linear
interpolation of the tail, which is nearly linear in the code: four runs where bisection took six. The mismatch bench stays at PZ code 8, since both shapers share the code and
pedestal and offset are DC. `make trim-fixture` runs both searches at every corner. Its last run, with the array extracted (before the pedestal
trim and the later changes to the bench's supply and the comparator's wire loads), picked the same code on both at every corner, with tails within 0.04 mV of each other against steps of 1.5 to 3.5 mV:

| corner | code | tail, channel | tail, shaper alone |
|---|---|---|---|
| tt | 8 | -0.763 mV | -0.769 mV |
| ss_cold | 4 | -1.130 mV | -1.119 mV |
| ss_hot | 4 | -2.061 mV | -2.098 mV |
| ff_cold | 14 | -0.458 mV | -0.447 mV |
| ff_hot | 14 | -1.268 mV | -1.277 mV |

Every bench fails a run whose operating point fell back to a transient one or whose gmin or source stepping failed:
the command benches through `rivaq/ngspice.py`, the deck benches through their post script (`rivaq/post.py`), which
reads ngspice's log of the run.

### Pedestal trim

PED<3:0> (`circuits/ped_trim.spice`) trims the high range's pedestal, OUT_HI's idle against 0.25 V. Most of the
pedestal is the idle residue of the high idle sink against the array's high side, both set by I_Q, so the trim is a
current of the same kind: binary-weighted sinks on the idle sink line, of the sink's own unit device, switched onto the
high idle sink's drains and so drawn out of the high shaper's input through the sink's cascode. The MSB is the
fiftieth unit of the high sink; bits 2 to 0 are stacks of 2, 4 and 8 units in series, so they carry a half, a quarter
and an eighth of a unit. Code c sinks c eighths of a unit, so code 8 (1000) leaves the high sink the IN sink's copy
and the trim adds no current, no noise and no power at mid-code; each code up lowers OUT_HI's idle by one step. The
bench fixture straps PED to mid-code through 1 kohm, as the board would (`rivaq_bench ... ped=8`), and every
before-trim row runs there. The trim is listed last in `rivaq_channel`, so every other device keeps its mismatch
draw: the before-trim figures of each sample moved by a few microvolts (below).

Its transfer at tt (`signoff sim signoff/rivaq.toml ped_transfer --corner tt`, an operating point at each code, unit
array extracted, no mismatch; 40 s of CPU time):

| figure | value |
|---|---|
| step (end-point line) | 0.478 mV a code |
| range from mid-code | +3.83 mV (code 0) and -3.34 mV (code 15) |
| INL, DNL | 0.009 and 0.009 of a step |
| pedestal at code 8, no mismatch | -0.027 mV |

The mismatch bench finds each sample's code after its transient: its operating point at code 8 (the transient's
first point) and one at the code that the design's step of 0.48 mV predicts (code 8's neighbour on the side the
residual asks for, where that is 8 itself) give the sample's step, taken as linear; where the code nearest zero on
that line is not yet read, it is read, and where its residual is still over half a step, the neighbour across zero
too; the least residual read is kept. The bench prints `ped_code` and `ped_trimmed_mv`, the residual's magnitude,
which the row ped_trimmed holds to 0.3 mV in every sample; `rivaq/pedestal.py` reads the trials back from the log,
makes the same choice and fails the run where the printed code or residual differs. In the whole run at 292c50c (30
samples at tt, unit array extracted) every sample met the row: residuals of 0.012 to 0.225 mV, worst 0.225 mV
(sample 26), against half a step of 0.24 mV; the samples' steps were 0.458 to 0.508 mV (between code 8 and the code
read second; both ends are steps from 8 to 7, across the MSB, where mismatch spreads the step most) and their codes 4
to 12, with four codes to spare below and three above. Every sample took two operating points (code 8 and the
predicted code), where the rule before (code 8, then the end code, then the predicted code) took three. Sample 26
now keeps code 7 (0.225 mV) where the rule before applied code 8 (0.233 mV).

Before against after the trim was added, at tt, PED at mid-code, unit array extracted. Before is the previous
commit (83c8d02), run with `signoff sim` in a copy beside this one; its 30-sample figures are those of the whole run at a04402e.

| figure | before | after |
|---|---|---|
| noise, enc | 15.819 fC | 15.822 fC at PED 8; 15.814 fC at PED 0, 15.836 fC at PED 15 |
| quiescent power | 4.4435 mW | 4.4435 mW |
| pedestal sigma, 30 samples | 1.02 mV | 1.017 mV |
| comparator offset sigma, 30 samples | 0.37 pC | 0.370 pC |
| range ratio at 3 sigma, 30 samples | 49.20 to 50.74 | 49.20 to 50.73 |
| mismatch bench CPU time, 5 samples, both runs side by side | 197.9 s | 198.5 s |
| least phase and gain margin at tt (stab; the trim is in no loop) | gain margin 14.87 dB | 59.91 deg, 14.87 dB |

At mid-code the trim changes nothing but a switch in series with one sink unit: over the same five samples the
pedestal moved by +3.4 to +3.8 uV, the offset by -0.5 to -0.8 fC and the ratio by at most 0.003. At code 15 the
trim's 7/8 of a unit more adds 0.65 fC in quadrature to the noise (15.836 against 15.822 fC, a .noise run of the
noise bench's deck at PED 15), and at code 0 the MSB unit's share goes (15.814 fC). It draws no supply current: the
trim current only moves stage 1's output current, by at most 2.4 uA.

When the trim was added, its trial operating points used source stepping alone (0.4 to 0.9 s each at tt against 5 to
11 s with gmin stepping first, the same idle within 1 uV), and the 30 samples took 996 s of CPU time on two cores (33 s a
sample). Source stepping then failed at points of the stab sweep after small changes to the circuit, and the trials went
back to gmin stepping first, as every bench: a sample now takes about 40 s alone at tt (`doc/failures.md`, "Sign-off
time").

### The model of errors and noise

`rivaq/model.py` describes the channel by a few figures a range, each fitted from simulations of its blocks at one
corner, and gives the charge the channel reports for a SiPM charge (`read_charge_c`, for spectrum simulations). The
model bench (`python3 -m rivaq.model_bench`, bench `model`) runs in its own folder at the corner signoff gives it,
with the array extracted, and writes the model to `model.json` there:

1. the corner's trim code, from the trim search on the high shaper alone;
2. the input buffer and range split with the bias and the SiPM (`benches/split_bench.spice`), both outputs held at
   VCM by sources, where the shapers hold their inputs: DC sweeps of the SiPM current from idle to 12 mA give the
   charge each output delivers, Q(q); a transient of six SiPM pulses from 1.28 pC to 3.84 nC gives the shape of the
   current each output delivers;
3. each shaper alone, fed through the array's mirror as the range split feeds it (`benches/shaper_bench.spice` for
   the high one, `benches/shaper_low_bench.spice` for the low one): its AC transfer from its input current, a DC sweep
   for its transimpedance, and pulses at 1/60, 1/2 and all of full scale and one at 1.5 times for the clip;
4. the whole channel at that code, as `benches/noise.sp` runs it: one 38.4 pC pulse, which the model is checked
   against, and `.noise` at both outputs, which the model refers to the input through its own gains.

The output of range r for a charge q is N(Q) K(q) Q(q): Q from the DC sweeps, K the peak per delivered charge of the
split's current through the shaper's AC transfer, N (0.995 to 1.018) what the shaper's pulses give beyond that
transfer. Gain and intercept are the least-squares line over the range's eight charges (those of the inl bench and
50 times them), the INL is the rest. The model was fitted first from the shaper fixtures alone, on the trim search's
ideal current source; it read the gain 2.6 % low at tt (`doc/failures.md`), since the SiPM's 100 pF and the buffer's
input give the current a later, higher peak.

| figure (model bench, `signoff sim`) | tt, code 8 | ss_cold, code 4 | ff_hot, code 14 |
|---|---|---|---|
| high-range gain, model / channel at 38.4 pC (mV/pC) | 6.356 / 6.364 | 6.116 / 6.123 | 6.609 / 6.627 |
| gain_err_pct (row model_gain, at most 2) | 0.12 | 0.11 | 0.28 |
| high and low gains by their lines (mV/pC) | 6.340, 0.1244 | 6.084, 0.1185 | 6.629, 0.1309 |
| range ratio, high gain / low gain | 50.95 | 51.35 | 50.65 |
| range ratio at 64 pC, both peaks of one pulse | 49.70 | 49.52 | 50.48 |
| current split, 0 to 0.24 mA over 0 to 12 mA (DC) | 51.25 | 51.22 | 51.19 |
| high-range INL (% FS) | 0.073 | 0.135 | 0.107 |
| low-range INL, 64 pC to 3.84 nC (% FS, stretch row) | 0.175 | 0.176 | 0.125 |
| high and low pedestal (mV) | -0.04, -0.34 | -21.8, -20.9 | 23.1, 21.3 |
| high range clipped at (V; pC on its line) | 0.637; 100.5 | 0.576; 94.5 | 0.710; 107.3 |
| crossover to the low range (pC) | 75.7 | 78.9 | 72.5 |
| input noise, high and low range (fC rms) | 15.9, 512 | 13.5, 435 | 18.3, 583 |
| CPU time of the bench | 2.27 min | 2.13 min | 2.14 min |

The range ratio by the lines sits above 50 because the split's outputs lose 3 % of their current gain from idle to
12 mA (0.9959 and 0.01943 A/A by their DC lines), which lowers the low range's line. At 64 pC, where the mismatch
bench measures it, the model reads 49.70 at tt against 50.07 measured on the channel earlier (`doc/open_rows.md`),
and 49.52 and 50.48 at ss_cold and ff_hot against the means 49.79 and 50.69 of their 30 samples: the model follows
the corners' trend, 0.2 to 0.4 below. The pedestal is the shaper fixture's idle output less 0.25 V, moved by the
split's idle residue; the noise agrees with the noise bench (15.8 fC at tt, 18.3 fC at ff_hot). The clip is the peak
at 1.5 times full scale on each shaper fixture; the buffer's range above 12 mA is not in the model. `make linearity`
runs the bench at tt, draws both ranges from 1.28 pC to 3.84 nC by its model into `doc/linearity.png`, and puts the
high range's transistor INL on it where an inl bench run is in `build/inl-tt`. In the plot below (`make linearity`
at tt, with `signoff sim signoff/rivaq.toml inl --corner tt --out build/inl-tt` run beside it) the model's
high-range INL, 0.073 % FS at its worst, follows the transistors' 0.062 % point by point within 0.025 % FS.

![Both ranges by the model at typical](doc/linearity.png)

### Start-up

The bias core starts within a few microseconds of the supply. A power-on timer in `beta_bias` then holds PON high
for about 160 us: a hundredth of a bias unit charges 26 pF to an inverter's threshold. While PON is high,
transmission gates short the reference filters (VREF_IN, VCM and VCM2 in the bias, VCMF and VCM2F in each shaper), so
the string, which runs 100 uA, pre-charges about 210 pF of filter capacitance. The timer covers a 100 us supply
ramp, during which the string settles only when VDD nears 1 V. Two benches run the whole channel with its real
loads after a 1 us and a 100 us ramp. The start-up bench records the bias currents for 40 us after each ramp, four
times the limit; a bias current still moving at the end of its record counts the whole record. The ready bench
records both baselines until 100 us after the timer's release, and the channel_ready row of our own takes the time
from the end of the ramp until both stay within 1 mV of final. The bias currents do not take part in the release:
when the start-up bench still recorded 261 and 360 us (tt), none moved by more than 3e-5 of its value later than
15 us after the ramp.

These times hold for a start from a discharged chip: both benches ramp VDD from 0 V, and neither runs a dropout. The
timer's 26 pF discharges only through the timer device's drain junction and its 1 Mohm, so after a supply dropout of
a few microseconds it is still charged when VDD returns and the timer does not restart: PON does not rise and the
reference filters are not pre-charged. The bias currents settle as after a start, but the baselines take far longer
than 20 us to settle, moving by tens of millivolts meanwhile, and TRIG can fire with no input. This was seen in runs
of a dropout outside the project's benches; no figure for it is given.

### Crossed corners and mismatch away from typical

`make crossings` runs the channel's benches at six corners that cross the transistors against the supply or against
R and C, and `make mismatch-corners` runs the mismatch bench with 30 samples at ss_cold and ff_hot. Both run outside
CI; `doc/crossings.md` holds their tables. Noise misses at the three crossings with fast R and C, as at the fast
corners, and the range ratio misses at ss_cold (48.92) and ff_hot (51.42); both stand in `signoff/pending`. The
pedestal after the PED trim, held to 0.25 V, misses at those two corners by about 20 mV, since the baseline itself
moves with the corner beyond the trim's range; it is listed with the ratio. The last runs (commit ab41b84) had one
stop in the simulator, the detuned train at ff_slowrc_cold at a comparator edge (`doc/crossings.md`); such stops
are the sign-off's main open problem (below).

### Spectrum of a Cs-137 source

`make spectrum` runs 200000 gammas of 662 keV through a BGO crystal and a 6 mm SiPM and reads them through the
channel's model as the model bench fits it at tt (`rivaq/spectrum.py`; parameters, sources and method in
`doc/spectrum.md`). The photopeak sits at 0.559 nC, 14.6 % of the low range's full scale, with a FWHM of 6.77 %
from photoelectron statistics and the SiPM's crosstalk; the channel's model adds 0.22 % in quadrature (event by
event; below what a fit of the peak resolves), for 6.77 %. The SiPM data behind it are cited, not read for this work.

![Cs-137 spectrum, ideal and through the channel's model at tt](doc/spectrum.png)

## Using it

Two commands do all set-up on a fresh machine of this project's kind (Debian with ngspice 45, KLayout, Magic,
netgen, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command installed):

| command | what it does |
|---|---|
| `make train` | the main job: the pole-zero trim search, then the 16-pulse train at 500 kHz over both ranges at the typical corner (and the same train with a 2 % slower decay), and a plot of OUT_HI, OUT_LO and TRIG in `doc/train_tt.png` |
| `make test` | what CI runs: draws and extracts the unit array, the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` (the channel's in the foreground, the array's beside it, printed after), the whole sign-off's wall time, then the open items in `signoff/pending` |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make layout` | draws the unit array into `build/layout/unit_array.gds` |
| `make extracted` | Magic's extraction of the array (`signoff extract`), reduced to one device a unit in `build/extracted/unit_array_units.spice`, which the channel's benches simulate |
| `make layout-plot` | redraws `doc/unit_array.png` from the GDS |
| `make crossings` | the channel's benches at the six crossed corners; the table goes to `build/crossings/table.md` and is recorded in `doc/crossings.md` |
| `make mismatch-corners` | the mismatch bench with 30 samples at ss_cold and ff_hot, recorded in `doc/crossings.md` |
| `make trim-fixture` | the trim search on the channel and on the high shaper alone at every corner, to show that the benches' shortcut picks the channel's code |
| `make stab-compare` | the stability sweep on the block fixtures (the sign-off's stab bench) and on the whole channel (`stab_channel`) at every corner, tabled point by point in `build/stab-compare/table.md` and recorded in `doc/stab_fixtures.md` |
| `make linearity` | the model bench at tt, then both ranges from 1.28 pC to 3.84 nC by its model and their INL in `doc/linearity.png` |
| `make spectrum` | the model bench at tt, then a 662 keV stream through BGO, a SiPM and the model into `doc/spectrum.png` |
| `make plots` | the noise bench at tt and ff_hot and the ripple sweep at tt and ss_hot into `doc/noise_ripple.png` |
| `make noise-breakdown` | the noise bench at one corner (`CORNER=ff_hot` by default) with each device's noise integrated from the noise1 spectra, tabled by group of devices in fC^2 at the input, 1/f and white (`doc/open_rows.md`) |
| `make array-noise` | the unit array alone at one corner (`CORNER=ff_hot` by default): its output current noise per 2qI, a unit's by noise source, and the mirror's transfer (`doc/open_rows.md`) |

`signoff` is a tool this project needs and does not contain. It runs the benches at every corner and holds each
figure to the specification's limits in `signoff/rivaq.limits.toml` and `signoff/unit_array.limits.toml`. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Files

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: `rcg_buffer`, `unit_array`, `range_split`, `shaper`, `hyst_comparator`, `beta_bias`, `ped_trim`, and the top `rivaq_channel` |
| benches/ | the SiPM model, the channel's bench fixture, the block fixtures (the high shaper's for the trim search and the model, the low shaper's, the buffer and range split's), one ngspice deck a bench, the array's deck and the crossed corners' configuration |
| rivaq/ | the measurements in Python: pulse heights, linearity, the trim search and train, the pedestal trim's transfer and check, loop gain by Tian's method, start-up settling, the crossed-corner tables, the noise by group of devices; the model of errors and noise, its bench and the linearity plot |
| tests/ | tests of the measurements; `tests/cases/` holds the inputs we wrote, `tests/faults/` the planted faults |
| layout/ | the KLayout script that draws the unit array, the script that merges the extraction's fingers, and the plot |
| signoff/ | the sign-off configurations (the channel, and the drawn unit array alone), the locked limits and the list of open items |
| doc/ | the design review, design failures, the rows not met yet with what was tried, the crossed corners, the spectrum stream, the train, spectrum and layout plots |
