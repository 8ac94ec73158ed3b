# Rivaq: two-range SiPM charge channel, IHP SG13G2

Preliminary datasheet of a simulated design: no silicon has been made. Every figure names the run that made it and
whether it comes from the Python model, the schematic (every block as its SPICE subcircuit with estimated wire loads
between the blocks) or an extracted layout. Only the unit array is drawn; the channel's benches simulate it as
extracted (Magic's capacitance extraction with each unit's fingers merged), which signoff reports as "schematic"
since every other block is still a schematic.

## The IP

Rivaq reads the charge of one silicon photomultiplier (SiPM) behind a BGO scintillator in two ranges at once: the
high range from 1.28 to 76.8 pC and the low range from 64 pC to 3.84 nC, each to 0.48 V above a baseline near 0.25 V
at its own output, with a trigger on the high range. A regulated common-gate buffer holds the SiPM's terminal at
0.20 V at idle (IN in the pin table) and passes its current to a PMOS unit array (50 diode units, 50 high-range
units, 1 low-range unit on one gate), which copies it 1:1 and 1:50. Each copy drives a CR-RC2 shaper with 120 ns
peaking and a pole-zero that cancels the BGO's 300 ns decay (PZ<3:0>); a pedestal trim (PED<3:0>) sets the high
range's baseline. A continuous-time comparator with hysteresis (1.5 to 2 mV by design; "Setting VTH") fires TRIG
when OUT_HI crosses VTH. A beta-multiplier bias with start-up and a power-on timer (PON) feeds every block. Supply
1.08 to 1.32 V, -40 to 85 C, sg13_lv devices, rppd, rsil and cap_cmim only.

```
 SiPM 100p    +-------------+        +----------------------------+ high +--------+ OUT_HI +-------+
 --||-- IN ---| rcg_buffer  |------->| range_split                |----->| shaper |---+--->| hyst_ |--> TRIG
              | NMOS CG +   |        |  unit_array (PMOS, drawn)   |      +--------+   |    | comp  |<-- VTH
              | reg. amp    |        |  50 in : 50 high : 1 low    | low  +--------+   |    +-------+
              +-------------+        |  cascodes, idle sinks       |----->| shaper |--------> OUT_LO
                     ^               |  ped_trim (PED3..PED0)      |      +--------+    PZ3..PZ0 to both
                     |               +----------------------------+
              +------+------------------------------------------------------------------+
              | beta_bias: beta multiplier, start-up, PON timer -> bias currents, VREF_IN, VCM2, VCM |
              +--------------------------------------------------------------------------+
```

## Pins

| pin | direction | level | driven by, or drives |
|---|---|---|---|
| IN | analog input (current sink) | at VREF_IN, 0.20 V, at idle; dips slightly during high-range pulses and falls toward VSS at the 12 mA peak of the largest low-range pulses, where the regulating amplifier runs out of range, so the SiPM's bias rises by up to 0.20 V there (the charge held meanwhile on the SiPM comes out later, and the low range stays on its line: row train); takes the SiPM's anode current, up to 12 mA peak at 3.84 nC | the SiPM (100 pF in the benches) through about 1 nH of bond wire |
| VTH | analog input, MOS gate | set 3 mV above OUT_HI's baseline (below) | an external DAC or divider; the benches drive it through 1 kohm |
| PZ3..PZ0 | static digital inputs | VSS or VDD; code 8 (1000) nominal | board straps or a register; the benches drive each through 1 kohm |
| PED3..PED0 | static digital inputs | VSS or VDD; code 8 (1000) adds no shift | board straps or a register; the benches drive each through 1 kohm |
| OUT_HI | analog output | baseline near 0.25 V; +0.48 V at 76.8 pC; clips above about 0.57 to 0.71 V above baseline | the high shaper's output stage; drives a 1 pF sampling stage in the benches |
| OUT_LO | analog output | baseline near 0.25 V; +0.48 V at 3.84 nC | the low shaper's output stage; 1 pF load in the benches |
| TRIG | digital output | VSS to VDD, high while OUT_HI is above VTH | the comparator's output inverter; drives one kit buffer input (sg13g2_buf_1) |
| VDD | supply | 1.08 to 1.32 V | 20 pF on chip; the benches feed it through the bond wire's 0.2 ohm |
| VSS | ground | 0 V | |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply VDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| SiPM capacitance on IN (the noise and stability rows hold it at) | | 100 pF | |
| SiPM pulse: 40 ns linear rise, 300 ns decay (BGO) | | | |
| supply ramp at power-up from 0 V, a discharged chip (start-up rows; not after a short dropout, "Start-up and ready time") | 1 us | | 100 us |

The five corners of every row: tt (1.2 V, 27 C), ss at 1.08 V with -40 C and 85 C, ff at 1.32 V with -40 C and
85 C, with the kit's slow resistors and capacitors at ss and fast ones at ff. Six crossed corners (the transistors
against the supply or against R and C) were run outside the sign-off; `doc/crossings.md` holds them.

## Electrical characteristics

Over the five corners, from the whole sign-off run at commit 292c50c (`bash .ci/run` in a fresh clone, SIGNOFF OPEN
with only the noise row open; every figure but the mismatch rows that of the run at e377a53), schematic with the unit array extracted; generated from that run's
`build/signoff/rivaq/spec/values.csv` by `python3 -m rivaq.datasheet VALUES --limits signoff/rivaq.limits.toml
signoff/rivaq.toml`. Min and max are over the corners, typ is tt; the 30-sample rows show their statistic at tt in
both columns; "netlist" is signoff's label. Figures from the model rows (model_gain, model_ratio, low_inl_stretch)
come from the model bench: the model fitted from block runs at that corner, against one transistor-level channel
pulse. The margins (phase_margin, gain_margin) come from every loop swept on the block fixtures; on the whole
channel the least margins agree within 0.17 deg and 0.21 dB at every corner (`doc/stab_fixtures.md`).

| row | min | typ (tt) | max | unit | min at | max at | netlist | limit | what |
|---|---|---|---|---|---|---|---|---|---|
| noise | 13.42 | 15.81 | 18.25 | fC | ss_cold | ff_hot | schematic | at most 16 | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) |
| ripple_1mhz | 3.899 | 6.355 | 9.519 | fC | ss_hot | ff_cold | schematic | at most 32 | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge |
| ripple_3mhz | 5.429 | 7.919 | 16.08 | fC | ff_cold | ss_hot | schematic | at most 32 | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge |
| inl_high | 0.04414 | 0.0706 | 0.2403 | % | ff_cold | ss_hot | schematic | at most 0.5 | High-range INL from 1.28 to 76.8 pC, of full scale |
| range_ratio | 49.21 | - | 50.73 |  | tt, 3sigma of 30 samples | tt, 3sigma of 30 samples | schematic | at least 49, at most 51 | Range ratio from baseline-subtracted peaks at 64 pC, before trim (mean +- 3 sigma) |
| pedestal | 1.017 | - | 1.017 | mV | tt, sigma of 30 samples | tt, sigma of 30 samples | schematic | at most 2 | High-range pedestal before trim (sigma) |
| comparator_offset | 0.3698 | - | 0.3698 | pC | tt, sigma of 30 samples | tt, sigma of 30 samples | schematic | at most 0.6 | Comparator offset referred to input charge, with the shaper pedestal, before trim (sigma) |
| power | 4.443 | 4.443 | 4.443 | mW | tt | tt | schematic | at most 5 | Quiescent power at typical, 1.2 V, 27 C |
| full_scale_typ | 1.685 | 1.685 | 1.685 | % | tt | tt | schematic | at most 5 | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) |
| train | 0.1153 | 0.2381 | 0.6619 | % | ff_cold | ss_hot | schematic | at most 2 | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 |
| phase_margin | 55.84 | 59.9 | 62.66 | deg | ss_hot | ss_cold | schematic | at least 45 | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) |
| gain_margin | 11.93 | 15.27 | 16.38 | dB | ff_cold | ss_cold | schematic | at least 10 | Least gain margin of the same loops |
| startup | 3.317 | 4.246 | 5.337 | us | ff_cold | ss_hot | schematic | at most 10 | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) |
| model_gain | 0.03903 | 0.05337 | 0.1965 | % | ss_cold | ff_hot | schematic | at most 2 | Python model against the transistors: high-range gain, from block simulations at the same corner |
| noise_stretch | 13.42 | 15.81 | 18.25 | fC | ss_cold | ff_hot | schematic | at most 8 | Input-referred noise, stretch |
| low_inl_stretch | 0.1059 | 0.1751 | 0.4443 | % | ff_cold | ss_hot | schematic | at most 1 | Low-range INL from 64 pC to 3.84 nC, of full scale, shown by the model (stretch) |
| train_detuned | 0.1138 | 0.2698 | 0.9752 | % | ff_cold | ss_hot | schematic | at most 2 | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once |
| channel_ready | 5.906 | 7.446 | 10.77 | us | ff_cold | ss_cold | schematic | at most 20 | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) |
| ped_trimmed | 0.01227 | - | 0.225 | mV | tt sample 13 | tt sample 26 | schematic | at most 0.3 | High-range pedestal after trim: each sample at its own PED code (operating points at code 8 and at the code the design step predicts give the sample step, linear; the least residual read), magnitude of OUT_HI idle minus 0.25 V |
| model_ratio | 49.53 | 49.71 | 50.48 |  | ss_cold | ff_hot | schematic | at least 49, at most 51 | The model's range ratio at 64 pC (high over low range, baseline-subtracted peaks of one pulse), fitted from the range split's and the shapers' block runs |

The noise rows (noise, noise_stretch) are the noise bench's: `.noise` at OUT_HI integrated from 100 Hz to 1 GHz,
referred to the input by the gain of one 38.4 pC pulse (baseline to peak). The channel is DC-coupled through the
pole-zero network, so the front end's 1/f noise reaches OUT_HI with no low-frequency roll-off, and the figure grows
as the band's lower end moves down.

Other figures printed by the benches: supply current 3.70 mA at tt (4.44 mW at 1.2 V, same run); gain 6.36 mV/pC
at tt from a 38.4 pC pulse and output noise 100.6 uV rms at tt and 121 uV at ff_hot (noise bench, `make plots`
before the pedestal trim); largest internal shaper swing at 76.8 pC 0.376 V (inl bench, ss_hot, run at 8881637).

## Mismatch

Thirty fixed-seed samples at tt, before trim unless said, from the whole run at 292c50c (schematic, unit array
extracted):

| figure | limit | value |
|---|---|---|
| range ratio at 64 pC, mean +- 3 sigma | 49 to 51 | 49.21 to 50.73 |
| high-range pedestal, sigma | at most 2 mV | 1.017 mV |
| comparator offset with the pedestal, referred to input charge, sigma | at most 0.6 pC | 0.370 pC |
| pedestal after the PED trim, every sample (own row) | at most 0.3 mV | 0.012 to 0.225 mV |

Away from tt (`make mismatch-corners`, 30 samples, before the pedestal trim, `doc/crossings.md`): pedestal and
offset met at ss_cold and ff_hot; the range ratio missed, 48.92 at ss_cold and 51.42 at ff_hot at mean -/+ 3 sigma
(means 49.79 and 50.69), pending with the reason in `doc/open_rows.md`. The drawn array alone (its own sign-off)
gives the ratio within 49.32 to 50.70 at every corner.

## The model

`rivaq/model.py` describes each range by its gain, intercept, pedestal, INL curve, clip and noise, fitted by the
model bench from block runs at the corner (the buffer and range split with the SiPM: DC sweeps and a pulse
transient; each shaper alone: AC transfer, DC sweep and pulses; `.noise` of the channel). It is checked against one
transistor-level pulse of 38.4 pC at the same corner (row model_gain above: 0.04 to 0.20 % in the run at 292c50c). From the runs of the
model bench with `signoff sim` at tt, ss_cold and ff_hot (README, "The model of errors and noise"):

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| high-range gain, model / channel (mV/pC) | 6.356 / 6.364 | 6.116 / 6.123 | 6.609 / 6.627 |
| range ratio at 64 pC | 49.70 | 49.52 | 50.48 |
| high-range INL (% FS) | 0.073 | 0.135 | 0.107 |
| low-range INL, 64 pC to 3.84 nC (% FS) | 0.175 | 0.176 | 0.125 |
| crossover to the low range (pC) | 75.7 | 78.9 | 72.5 |
| input noise, high and low range (fC rms) | 15.9, 512 | 13.5, 435 | 18.3, 583 |

## Trim procedures

**Pole-zero, PZ<3:0>.** The zero must cancel the SiPM's decay, which the kit's resistor and capacitor corners move
by up to 20 %, so PZ is calibrated once per part and temperature range, as the train bench does at each corner:
inject one 3.84 nC pulse (or use a large scintillation event), read OUT_HI 2 us after its start against the idle
baseline, and take the code with the smallest tail at or below the baseline; the tail falls as the code rises (1.5
to 3.5 mV a code). A tail above the baseline would hold OUT_HI above VTH and stop the comparator re-arming. The
search needs at most four pulses when it interpolates between codes 0 and 15. Codes found in the sign-off run: 8 at
tt, 4 at both ss corners, 14 at both ff corners.

**Pedestal, PED<3:0>.** Each code moves OUT_HI's idle by about -0.48 mV (code 0: +3.8 mV, code 15: -3.3 mV, from
mid-code 8; `signoff sim signoff/rivaq.toml ped_transfer --corner tt`, unit array extracted). With the SiPM idle,
read OUT_HI at code 8, apply the code that 0.48 mV a code predicts against the wanted baseline (0.25 V; code 8's
neighbour on the side the error asks for, where that is 8 itself) and read again. The two reads give the part's own
step; where the code nearest zero on that line is not yet read, apply and read it, and where its residual is still
over half a step, try the neighbour across zero; keep the code that read nearest zero. Over the 30 mismatch samples
at tt every sample trimmed to within 0.3 mV with two reads (row ped_trimmed, below).

## Start-up and ready time

The bias starts within a few microseconds of the supply; PON then holds every filtered reference pre-charged for
about 160 us, which covers a 100 us supply ramp. Bias start-up (every bias current within 1 % of final) and channel
ready (both baselines within 1 mV of final), from the end of a 1 us and of a 100 us ramp, are in the table above
(rows startup and channel_ready). Both rows hold for a start from a discharged chip: the benches ramp VDD from 0 V
and run no dropout. The comparator is not held off during start-up: VTH should be raised above the rail or TRIG
ignored until the channel is ready.

After a supply dropout of a few microseconds the timer does not restart. Its 26 pF discharges only through the timer
device's drain junction and its 1 Mohm, so it is still charged when VDD returns: PON does not rise, the reference
filters are not pre-charged, and the shapers' filtered references recover on their own 1 Mohm time constants. The
bias currents settle within the startup row's 10 us, but the baselines take far longer than 20 us to settle, moving
by tens of millivolts meanwhile, and TRIG can fire with no input. This was seen in runs of a dropout outside the
project's benches; no bench of the project runs one and no figure for it is given here. After such a dropout, raise
VTH above the rail or ignore TRIG until the baselines have settled.

## Setting VTH

Set VTH 3 mV above OUT_HI's baseline, as the train bench does (baseline from the channel's operating point at its
trim code). Then 1.28 pC (8 mV at the output) triggers with margin, and noise (about 0.1 mV rms at OUT_HI) triggers
rarely. The comparator trips at VTH plus its offset (2.5 mV sigma in the budget) and releases its hysteresis below:
1.5 to 2 mV by design, a current I_h across the source resistor R_s, which no bench of the project measures. I_h,
from a one-finger PMOS copy, and R_s, in rppd, move apart over the corners: in a DC sweep of VTH both ways on the
idle channel, run outside the project's benches, the hysteresis sat at or just under 1.5 mV at tt, ss_hot and
ff_cold, within the range at ff_hot, and below 1.5 mV at ss_cold. The baseline moves with the corner (0.23 V at
ss_cold to 0.27 V at ff_hot before PED trim), so VTH should follow the measured baseline after PED trim, not a fixed
voltage.

## Drawn area

The unit array is drawn (`layout/unit_array.py`): 101 units of 196/1.3 um in 7 rows of 15 with a full dummy ring,
249.3 x 251.4 um (62,684 um2, signoff's area figure of `signoff/unit_array.toml`). DRC clean in the kit's deck
(density and antenna rules not run), LVS matched. No other block is drawn, so no area is given for the channel.

![unit array as drawn](unit_array.png)

## Plots

**16-pulse train at 500 kHz, both ranges interleaved, tt** (the train bench's record from `make train` at commit
cfc4eac, whose figures are those of the whole run at e377a53; schematic with the unit array extracted). The 3.84 nC
pulse at 30 us is followed 2 us later by 1.28 pC, which is read and triggers once.

![16-pulse train at typical](train_tt.png)

**Linearity of both ranges, model against transistors, tt** (`make linearity`: the model bench at tt, with the inl
bench's transistor points of the high range where a run of it is in `build/inl-tt`; the low range from the model
only, since no transistor bench sweeps the low range alone: the trains read it at 8 charges, within 0.65 % FS).

![Linearity of both ranges](linearity.png)

**Output noise density at OUT_HI and supply ripple against frequency** (`make plots`: the noise bench at tt and
ff_hot, the ripple_sweep bench at tt and ss_hot, each at its corner's own trim code; schematic with the unit array
extracted). The ripple rows are judged at 1 and 3 MHz; the sweep peaks near 6 MHz at 20 fC (tt) and 25.6 fC
(ss_hot), below the rows' 32 fC.

![Noise density and ripple](noise_ripple.png)

**Cs-137 spectrum through the channel's model** (`make spectrum`: 200000 events through the model fitted by the
model bench at tt; sources and method in `spectrum.md`). The model's electronics add 0.22 % in quadrature to a
6.77 % photopeak.

![Cs-137 spectrum](spectrum.png)

## Rows not met

- **Input noise**: 18.25 fC at ff_hot and 16.25 fC at ff_cold against 16 fC (runs at e377a53 and 292c50c, schematic with the
  array extracted); 13.4 to 15.8 fC at tt, ss_cold and ss_hot. Also missed at three crossed corners with fast R and
  C. Four attempts are recorded in `doc/open_rows.md`; a re-plan of the noise budget is the next work. The 8 fC
  stretch row is missed everywhere.

  Input noise by group at ff_hot, code 14 (`make noise-breakdown CORNER=ff_hot` at commit 22d06af, schematic with the
  array extracted), against the noise budget of the redesign (`doc/open_rows.md`); the array's units give 1.8 times 2qI each, the kit's PMOS
  thermal-noise factor (`make array-noise`, `doc/open_rows.md`):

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

- **Range ratio away from tt**: 48.92 at ss_cold and 51.42 at ff_hot (30 samples, before the pedestal trim) against
  49 to 51; met at tt.
