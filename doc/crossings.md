# Crossed corners and mismatch away from typical

The locked corners put the transistors, the supply, the temperature and the kit's resistors and capacitors at
matching extremes: ss with slow R and C at 1.08 V, ff with fast R and C at 1.32 V. A real part can combine them the
other way, so we run the channel's benches once per design change at six crossings that the specification's ranges
allow, and the mismatch bench at two extreme corners. Neither runs in CI; both are make targets.

| crossing | transistors | R and C | supply | temperature |
|---|---|---|---|---|
| ff_lowv_hot | ff | fast | 1.08 V | 85 C |
| ss_highv_cold | ss | slow | 1.32 V | -40 C |
| ss_fastrc_cold | ss | fast | 1.08 V | -40 C |
| ss_fastrc_hot | ss | fast | 1.08 V | 85 C |
| ff_slowrc_cold | ff | slow | 1.32 V | -40 C |
| ff_slowrc_hot | ff | slow | 1.32 V | 85 C |

`make crossings` runs noise, ripple, inl, stab, startup, power and train at each crossing with `signoff sim` on
`benches/crossings.toml`, which includes the channel's configuration and adds these corners, so every figure is
judged against the same rows. Each bench finds its own trim code there as it does at the locked corners.
`make mismatch-corners` runs the mismatch bench with 30 samples at ss_cold and ff_hot. Both write their tables with
`rivaq/crossings.py` from the tables that `signoff sim` leaves in each run folder.

The stab rows below come from the sweep on the whole channel, which was the stab bench at ab41b84. The stab bench now
runs the same sweep on the block fixtures, and the whole channel's is bench `stab_channel`; `make crossings` runs the
former. Both sweeps' least margins at these crossings are compared in `doc/stab_fixtures.md`.

## What the crossings showed

The runs below are `make crossings` and `make mismatch-corners` at commit ab41b84 (the circuit and benches of the
whole run at bc3159a; `make mismatch-corners` ran again at 2570093, with the same figures), with the unit array extracted (merged fingers, `make extracted`) and every other block as its
schematic; signoff's status column says "on the schematic" for such a netlist. Noise misses at the three crossings
with fast R and C and hot or cold transistors at 1.08 V: 18.20 fC at ff_lowv_hot, 18.23 fC at ss_fastrc_hot and
16.25 fC at ss_fastrc_cold, as it does at ff_hot and ff_cold. It stays open with the noise row in `signoff/pending`.
Every other row holds at every crossing: ripple at most 18.6 fC (3 MHz, ff_lowv_hot), INL at most 0.12 % FS
(ss_highv_cold), phase margin at least 55.9 deg and gain margin at least 11.97 dB (ff_slowrc_cold), bias start-up at
most 5.0 us, channel_ready at most 16.3 us (ss_fastrc_cold), the train at most 0.50 % FS with every pulse triggered
once. The full-scale row and the power row are set at tt alone; away from it the absolute gain follows R and C (full
scale 6.1 % off at ff_lowv_hot and 5.8 % at ss_fastrc_hot, calibrated by the system as at the locked fast corners)
and the supply current follows the supply (4.89 mW at ff_lowv_hot).

One run failed: the detuned train at ff_slowrc_cold stopped in the simulator at 10.78 us, at a comparator edge
('timestep too small' at the chip's VDD, steps of at most 6 ns). Its deck, run again by hand with steps of at most
4 ns and 5 ns, ran to its end: 0.70 and 0.69 % FS, every pulse triggered once. The table below keeps the failed run
as it was; such stops at comparator edges are open (doc/failures.md).

In the mismatch runs, pedestal and comparator offset hold at both corners (sigma 1.065 and 1.068 mV, 0.359 and
0.386 pC), but the range ratio misses: 48.92 at ss_cold and 51.42 at ff_hot at mean -/+ 3 sigma. The mean itself
moves with the corner (49.79 at ss_cold, 50.69 at ff_hot), because the shapers' second stage gives a full-scale pulse
a slightly different gain from a small one. This is listed in `signoff/pending` and analysed in `doc/open_rows.md`.
The pedestal after the PED trim, a row of our own held to 0.25 V and judged at tt, misses at both corners by 20.3
and 21.8 mV: there the idle baseline itself sits about 20 mV below and above 0.25 V (VCM2 and VCM follow the bias
corner), every sample's code runs to the end of the range (0 at ss_cold, 15 at ff_hot), and the trim's range of
about +-3.8 mV cannot reach it. The trim takes out the spread between parts; the corner's shift is common to all, and
the comparator's threshold is set from the measured baseline (datasheet, "Setting VTH"). This is listed with the
range ratio in `signoff/pending`.

## Crossed corners

Written by `make crossings` (`rivaq/crossings.py`) from the runs' tables.

| bench | corner | row | limit | figure | unit | status |
|---|---|---|---|---|---|---|
| noise | ff_lowv_hot | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) | at most 16 | 18.204 | fC | missed on the schematic |
| noise | ff_lowv_hot | Input-referred noise, stretch | at most 8 | 18.204 | fC | missed on the schematic (stretch) |
| noise | ss_highv_cold | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) | at most 16 | 13.407 | fC | met on the schematic |
| noise | ss_highv_cold | Input-referred noise, stretch | at most 8 | 13.407 | fC | missed on the schematic (stretch) |
| noise | ss_fastrc_cold | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) | at most 16 | 16.248 | fC | missed on the schematic |
| noise | ss_fastrc_cold | Input-referred noise, stretch | at most 8 | 16.248 | fC | missed on the schematic (stretch) |
| noise | ss_fastrc_hot | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) | at most 16 | 18.229 | fC | missed on the schematic |
| noise | ss_fastrc_hot | Input-referred noise, stretch | at most 8 | 18.229 | fC | missed on the schematic (stretch) |
| noise | ff_slowrc_cold | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) | at most 16 | 13.395 | fC | met on the schematic |
| noise | ff_slowrc_cold | Input-referred noise, stretch | at most 8 | 13.395 | fC | missed on the schematic (stretch) |
| noise | ff_slowrc_hot | Input-referred noise, .noise integrated at the high-range shaper output, 100 pF SiPM (rms) | at most 16 | 15.436 | fC | met on the schematic |
| noise | ff_slowrc_hot | Input-referred noise, stretch | at most 8 | 15.436 | fC | missed on the schematic (stretch) |
| ripple | ff_lowv_hot | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge | at most 32 | 7.8731 | fC | met on the schematic |
| ripple | ff_lowv_hot | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge | at most 32 | 18.583 | fC | met on the schematic |
| ripple | ss_highv_cold | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge | at most 32 | 6.9193 | fC | met on the schematic |
| ripple | ss_highv_cold | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge | at most 32 | 9.3998 | fC | met on the schematic |
| ripple | ss_fastrc_cold | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge | at most 32 | 9.8051 | fC | met on the schematic |
| ripple | ss_fastrc_cold | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge | at most 32 | 11.039 | fC | met on the schematic |
| ripple | ss_fastrc_hot | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge | at most 32 | 7.5144 | fC | met on the schematic |
| ripple | ss_fastrc_hot | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge | at most 32 | 18.151 | fC | met on the schematic |
| ripple | ff_slowrc_cold | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge | at most 32 | 7.4345 | fC | met on the schematic |
| ripple | ff_slowrc_cold | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge | at most 32 | 7.3389 | fC | met on the schematic |
| ripple | ff_slowrc_hot | Supply ripple of 3 mV at 1 MHz, AC, referred to the input charge | at most 32 | 3.8492 | fC | met on the schematic |
| ripple | ff_slowrc_hot | Supply ripple of 3 mV at 3 MHz, AC, referred to the input charge | at most 32 | 9.3863 | fC | met on the schematic |
| inl | ff_lowv_hot | High-range INL from 1.28 to 76.8 pC, of full scale | at most 0.5 | 0.03979 | % | met on the schematic |
| inl | ss_highv_cold | High-range INL from 1.28 to 76.8 pC, of full scale | at most 0.5 | 0.1173 | % | met on the schematic |
| inl | ss_fastrc_cold | High-range INL from 1.28 to 76.8 pC, of full scale | at most 0.5 | 0.07305 | % | met on the schematic |
| inl | ss_fastrc_hot | High-range INL from 1.28 to 76.8 pC, of full scale | at most 0.5 | 0.09755 | % | met on the schematic |
| inl | ff_slowrc_cold | High-range INL from 1.28 to 76.8 pC, of full scale | at most 0.5 | 0.07734 | % | met on the schematic |
| inl | ff_slowrc_hot | High-range INL from 1.28 to 76.8 pC, of full scale | at most 0.5 | 0.08657 | % | met on the schematic |
| stab | ff_lowv_hot | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) | at least 45 | 56.29 | deg | met on the schematic |
| stab | ff_lowv_hot | Least gain margin of the same loops | at least 10 | 14.7 | dB | met on the schematic |
| stab | ss_highv_cold | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) | at least 45 | 62.72 | deg | met on the schematic |
| stab | ss_highv_cold | Least gain margin of the same loops | at least 10 | 15.61 | dB | met on the schematic |
| stab | ss_fastrc_cold | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) | at least 45 | 63.7 | deg | met on the schematic |
| stab | ss_fastrc_cold | Least gain margin of the same loops | at least 10 | 13.49 | dB | met on the schematic |
| stab | ss_fastrc_hot | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) | at least 45 | 55.89 | deg | met on the schematic |
| stab | ss_fastrc_hot | Least gain margin of the same loops | at least 10 | 13.16 | dB | met on the schematic |
| stab | ff_slowrc_cold | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) | at least 45 | 64.39 | deg | met on the schematic |
| stab | ff_slowrc_cold | Least gain margin of the same loops | at least 10 | 11.97 | dB | met on the schematic |
| stab | ff_slowrc_hot | Least phase margin of every feedback loop (input buffer at idle and at 12 mA, each shaper amplifier, any loop in the bias) | at least 45 | 57.6 | deg | met on the schematic |
| stab | ff_slowrc_hot | Least gain margin of the same loops | at least 10 | 15.22 | dB | met on the schematic |
| startup | ff_lowv_hot | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) | at most 10 | 4.342 | us | met on the schematic |
| startup | ss_highv_cold | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) | at most 10 | 4.71 | us | met on the schematic |
| startup | ss_fastrc_cold | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) | at most 10 | 3.896 | us | met on the schematic |
| startup | ss_fastrc_hot | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) | at most 10 | 4.403 | us | met on the schematic |
| startup | ff_slowrc_cold | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) | at most 10 | 4.403 | us | met on the schematic |
| startup | ff_slowrc_hot | Bias start-up: time from the end of a 1 us and of a 100 us supply ramp to every bias current within 1% of final (worst) | at most 10 | 5.005 | us | met on the schematic |
| ready | ff_lowv_hot | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) | at most 20 | 8.342 | us | met on the schematic |
| ready | ss_highv_cold | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) | at most 20 | 8.158 | us | met on the schematic |
| ready | ss_fastrc_cold | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) | at most 20 | 16.32 | us | met on the schematic |
| ready | ss_fastrc_hot | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) | at most 20 | 5.775 | us | met on the schematic |
| ready | ff_slowrc_cold | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) | at most 20 | 8.203 | us | met on the schematic |
| ready | ff_slowrc_hot | Whole channel with its real loads: both baselines within 1 mV of final, time from the end of a 1 us and of a 100 us supply ramp (worst) | at most 20 | 9.605 | us | met on the schematic |
| power | ff_lowv_hot | Quiescent power at typical, 1.2 V, 27 C | at most 5 | 4.8863 | mW | met on the schematic |
| power | ss_highv_cold | Quiescent power at typical, 1.2 V, 27 C | at most 5 | 4.0122 | mW | met on the schematic |
| power | ss_fastrc_cold | Quiescent power at typical, 1.2 V, 27 C | at most 5 | 4.3122 | mW | met on the schematic |
| power | ss_fastrc_hot | Quiescent power at typical, 1.2 V, 27 C | at most 5 | 4.5755 | mW | met on the schematic |
| power | ff_slowrc_cold | Quiescent power at typical, 1.2 V, 27 C | at most 5 | 4.3442 | mW | met on the schematic |
| power | ff_slowrc_hot | Quiescent power at typical, 1.2 V, 27 C | at most 5 | 4.5968 | mW | met on the schematic |
| train | ff_lowv_hot | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) | at most 5 | 6.097 | % | missed on the schematic |
| train | ff_lowv_hot | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 | at most 2 | 0.3922 | % | met on the schematic |
| train | ss_highv_cold | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) | at most 5 | 4.19 | % | met on the schematic |
| train | ss_highv_cold | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 | at most 2 | 0.4816 | % | met on the schematic |
| train | ss_fastrc_cold | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) | at most 5 | 2.775 | % | met on the schematic |
| train | ss_fastrc_cold | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 | at most 2 | 0.166 | % | met on the schematic |
| train | ss_fastrc_hot | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) | at most 5 | 5.801 | % | missed on the schematic |
| train | ss_fastrc_hot | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 | at most 2 | 0.4986 | % | met on the schematic |
| train | ff_slowrc_cold | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) | at most 5 | 3.882 | % | met on the schematic |
| train | ff_slowrc_cold | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 | at most 2 | 0.4215 | % | met on the schematic |
| train | ff_slowrc_hot | Whole channel, 16-pulse train at 500 kHz: 76.8 pC and 3.84 nC each give 0.48 V at typical (worst error) | at most 5 | 1.607 | % | met on the schematic |
| train | ff_slowrc_hot | Whole channel, 16-pulse train at 500 kHz over both ranges: worst pulse error from its range's fitted line, of full scale; a missed trigger counts 100 | at most 2 | 0.3883 | % | met on the schematic |
| train_detuned | ff_lowv_hot | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once | at most 2 | 0.3878 | % | met on the schematic |
| train_detuned | ss_highv_cold | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once | at most 2 | 0.74 | % | met on the schematic |
| train_detuned | ss_fastrc_cold | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once | at most 2 | 0.1636 | % | met on the schematic |
| train_detuned | ss_fastrc_hot | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once | at most 2 | 0.489 | % | met on the schematic |
| train_detuned | ff_slowrc_cold | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once | at most 2 |  | % | not measured |
| train_detuned | ff_slowrc_hot | Pulse train with the pole-zero half a trim step short of the SiPM decay: every pulse read and triggered once | at most 2 | 0.6698 | % | met on the schematic |

## Mismatch at ss_cold and ff_hot, 30 samples

Written by `make mismatch-corners` (`rivaq/crossings.py`) from the runs' tables, run again at commit 2570093, where
the pedestal trim reads the code that the design's step predicts second. Every figure equals that of the run at
ab41b84: at both corners every sample's trim stops at an end code (code 0 at ss_cold, 15 at ff_hot), so the rule's
change reads the same codes with one operating point fewer.

| bench | corner | row | limit | figure | unit | status |
|---|---|---|---|---|---|---|
| mismatch | ss_cold | Range ratio from baseline-subtracted peaks at 64 pC, before trim (mean +- 3 sigma) | at least 49, at most 51 | 48.919 |  | missed on the schematic |
| mismatch | ss_cold | High-range pedestal before trim (sigma) | at most 2 | 1.0648 | mV | met on the schematic |
| mismatch | ss_cold | Comparator offset referred to input charge, with the shaper pedestal, before trim (sigma) | at most 0.6 | 0.35906 | pC | met on the schematic |
| mismatch | ss_cold | High-range pedestal after trim: each sample at its own PED code (operating points at code 8 and at the code the design step predicts give the sample step, linear; the least residual read), magnitude of OUT_HI idle minus 0.25 V | at most 0.3 | 20.334 | mV | missed on the schematic |
| mismatch | ff_hot | Range ratio from baseline-subtracted peaks at 64 pC, before trim (mean +- 3 sigma) | at least 49, at most 51 | 51.418 |  | missed on the schematic |
| mismatch | ff_hot | High-range pedestal before trim (sigma) | at most 2 | 1.0682 | mV | met on the schematic |
| mismatch | ff_hot | Comparator offset referred to input charge, with the shaper pedestal, before trim (sigma) | at most 0.6 | 0.38618 | pC | met on the schematic |
| mismatch | ff_hot | High-range pedestal after trim: each sample at its own PED code (operating points at code 8 and at the code the design step predicts give the sample step, linear; the least residual read), magnitude of OUT_HI idle minus 0.25 V | at most 0.3 | 21.789 | mV | missed on the schematic |
