# Stability on the block fixtures against the whole channel

The sign-off's stab bench (`python3 -m rivaq.stab_fixtures`) measures every loop of the channel at every point of
the stability sweep on the block fixtures that the trim search and the model bench use: the input loop and the bias
core on the input buffer and range split with the bias and the SiPM (`benches/split_bench.spice`), the high shaper's
clamp and stages on `benches/shaper_bench.spice`, the low shaper's on `benches/shaper_low_bench.spice`. The whole
channel's sweep (`benches/stab.sp`, bench `stab_channel`) finds 62 operating points of the whole channel a corner,
each 1300 to 1500 Newton iterations of dynamic gmin stepping (about 6 s at tt); it took 30 % of the channel
sign-off's time (2450 of the 8230 s that its run folders took in the whole run at 48f4bc3). A fixture's operating
point takes about a sixth of that.

The table below is `make stab-compare`'s output (`build/stab-compare/table.md`, written by
`python3 -m rivaq.stab_fixtures --compare`), from both benches at the five corners with the unit array extracted,
run on the working tree of commit e377a53 before it was committed (the commit changed only the module's docstring
and its check of point names). The fixtures then ran with 100 Newton iterations a gmin step; at bf76b4e they run
with the default 50 and gave the same margins at every point at the five corners. Phase margin (PM) and gain margin
(GM) of every loop at every point, the whole channel's first; the difference is the fixtures' less the channel's.

What it shows: the least margins of each corner, which the rows judge, agree within 0.17 deg and 0.21 dB. Point by
point the margins agree within 0.30 deg and 0.21 dB, except two points at the clamps' onsets, where the loop gain
barely exceeds one: the low clamp at 0.25 mA at tt (+0.54 deg) and the high clamp at 0.21 mA at ss_hot (109.5 deg on
the fixture against 120.4 deg on the channel), both far above 45 deg. The high shaper's stage 1 at idle reads up to
0.30 deg and 0.21 dB better on its fixture (ss_hot), which models the array as one instance a side and has neither
the pedestal trim's sinks nor the comparator on OUT_HI; which of these makes the difference was not run. The rows
have 10.8 deg and 1.9 dB in hand at their worst corner.

At the six crossings of `doc/crossings.md` the fixtures' sweep (`python3 -m rivaq.stab_fixtures` run by hand on the
netlists that `make crossings` wrote at ab41b84; the circuits have not changed since) converged at every point
under the sign-off's dynamic gmin stepping, with 100 and with 50 Newton iterations a gmin step, to the same figures. Its least margins against the channel's in that table:

| crossing | PM channel (deg) | PM fixtures (deg) | GM channel (dB) | GM fixtures (dB) |
|---|---|---|---|---|
| ff_lowv_hot | 56.29 | 56.40 | 14.70 | 14.63 |
| ss_highv_cold | 62.72 | 62.72 | 15.61 | 15.60 |
| ss_fastrc_cold | 63.70 | 63.68 | 13.49 | 13.28 |
| ss_fastrc_hot | 55.89 | 56.45 | 13.16 | 13.36 |
| ff_slowrc_cold | 64.39 | 64.39 | 11.97 | 11.97 |
| ff_slowrc_hot | 57.60 | 57.59 | 15.22 | 15.23 |

After a change to a shaper, the range split, the bias or a fixture, `make stab-compare` is run again and this
table replaced.

## Every point at the five corners

| corner | loop | point | PM channel (deg) | PM fixtures (deg) | difference | GM channel (dB) | GM fixtures (dB) | difference |
|---|---|---|---|---|---|---|---|---|
| tt | beta | idle | 93.44 | 93.42 | -0.02 | 27.44 | 27.44 | -0.00 |
| tt | clamp_high | 0p27ma | 67.40 | 67.41 | +0.00 | 24.79 | 24.80 | +0.01 |
| tt | clamp_high | 0p29ma | 74.22 | 74.22 | -0.01 | 23.45 | 23.47 | +0.02 |
| tt | clamp_high | 0p31ma | 77.84 | 77.83 | -0.01 | 22.54 | 22.55 | +0.02 |
| tt | clamp_high | 0p33ma | 79.61 | 79.61 | -0.00 | 21.87 | 21.89 | +0.02 |
| tt | clamp_high | 0p35ma | 80.44 | 80.45 | +0.00 | 21.37 | 21.38 | +0.02 |
| tt | clamp_high | 0p5ma | 80.02 | 80.03 | +0.01 | 19.49 | 19.51 | +0.02 |
| tt | clamp_high | 12ma | 68.68 | 68.63 | -0.05 | 16.93 | 16.95 | +0.02 |
| tt | clamp_high | 1ma | 76.05 | 76.07 | +0.02 | 17.81 | 17.83 | +0.02 |
| tt | clamp_high | 4ma | 70.43 | 70.43 | -0.00 | 16.80 | 16.81 | +0.01 |
| tt | clamp_low | 0p25ma | 110.76 | 111.30 | +0.54 | 17.74 | 17.69 | -0.05 |
| tt | clamp_low | 0p29ma | 75.24 | 75.24 | -0.01 | 23.58 | 23.58 | +0.00 |
| tt | clamp_low | 0p33ma | 80.48 | 80.47 | -0.01 | 22.21 | 22.21 | -0.00 |
| tt | clamp_low | 0p5ma | 80.93 | 80.92 | -0.01 | 20.11 | 20.10 | -0.00 |
| tt | clamp_low | 1ma | 77.08 | 77.07 | -0.01 | 18.58 | 18.58 | -0.00 |
| tt | input | 0p24ma | 82.71 | 82.71 | -0.00 | 32.40 | 32.40 | -0.00 |
| tt | input | 12ma | 125.80 | 125.81 | +0.00 | 15.26 | 15.27 | +0.01 |
| tt | input | 1ma | 103.92 | 103.92 | -0.00 | 24.76 | 24.76 | +0.00 |
| tt | input | 4ma | 119.29 | 119.29 | +0.00 | 18.48 | 18.48 | +0.01 |
| tt | input | idle | 59.91 | 59.90 | -0.00 | 42.08 | 42.07 | -0.00 |
| tt | stage1_high | 0p16ma | 89.56 | 89.57 | +0.02 | 18.45 | 18.48 | +0.03 |
| tt | stage1_high | idle | 66.30 | 66.52 | +0.21 | 18.91 | 18.99 | +0.08 |
| tt | stage1_low | 8ma | 93.22 | 93.36 | +0.14 | 17.48 | 17.36 | -0.11 |
| tt | stage1_low | idle | 70.19 | 70.17 | -0.02 | 18.90 | 18.89 | -0.01 |
| tt | stage2_high | 0p24ma | 87.74 | 87.74 | +0.00 | 31.07 | 31.09 | +0.02 |
| tt | stage2_high | idle | 86.59 | 86.61 | +0.02 | 30.20 | 30.22 | +0.02 |
| tt | stage2_low | 12ma | 87.73 | 87.73 | +0.00 | 31.05 | 31.07 | +0.02 |
| tt | stage2_low | idle | 87.18 | 87.19 | +0.00 | 30.18 | 30.19 | +0.01 |
| tt | least | | 59.91 | 59.90 | -0.00 | 15.26 | 15.27 | +0.01 |
| ss_cold | beta | idle | 93.57 | 93.55 | -0.02 | 27.29 | 27.29 | -0.00 |
| ss_cold | clamp_high | 0p25ma | 71.58 | 71.70 | +0.12 | 24.67 | 24.65 | -0.02 |
| ss_cold | clamp_high | 0p27ma | 74.57 | 74.62 | +0.06 | 23.68 | 23.67 | -0.01 |
| ss_cold | clamp_high | 0p29ma | 76.02 | 76.04 | +0.02 | 22.99 | 22.99 | +0.00 |
| ss_cold | clamp_high | 0p31ma | 76.74 | 76.75 | +0.01 | 22.47 | 22.48 | +0.01 |
| ss_cold | clamp_high | 0p33ma | 77.11 | 77.11 | +0.00 | 22.07 | 22.08 | +0.01 |
| ss_cold | clamp_high | 0p35ma | 77.29 | 77.29 | -0.00 | 21.73 | 21.74 | +0.01 |
| ss_cold | clamp_high | 0p5ma | 77.04 | 77.02 | -0.01 | 20.31 | 20.32 | +0.01 |
| ss_cold | clamp_high | 12ma | 72.69 | 72.62 | -0.07 | 17.25 | 17.22 | -0.02 |
| ss_cold | clamp_high | 1ma | 75.11 | 75.08 | -0.02 | 18.81 | 18.82 | +0.01 |
| ss_cold | clamp_high | 4ma | 71.46 | 71.39 | -0.07 | 17.73 | 17.72 | -0.01 |
| ss_cold | clamp_low | 0p25ma | 73.05 | 73.05 | -0.00 | 24.67 | 24.67 | -0.00 |
| ss_cold | clamp_low | 0p29ma | 76.91 | 76.90 | -0.01 | 23.28 | 23.28 | +0.00 |
| ss_cold | clamp_low | 0p33ma | 77.89 | 77.88 | -0.01 | 22.50 | 22.50 | +0.00 |
| ss_cold | clamp_low | 0p5ma | 77.86 | 77.85 | -0.01 | 20.95 | 20.95 | +0.00 |
| ss_cold | clamp_low | 1ma | 76.00 | 75.99 | -0.01 | 19.58 | 19.58 | +0.00 |
| ss_cold | input | 0p24ma | 87.38 | 87.37 | -0.01 | 30.22 | 30.22 | +0.00 |
| ss_cold | input | 12ma | 121.16 | 121.17 | +0.00 | 16.37 | 16.38 | +0.01 |
| ss_cold | input | 1ma | 106.11 | 106.11 | -0.00 | 23.39 | 23.40 | +0.00 |
| ss_cold | input | 4ma | 117.30 | 117.30 | +0.00 | 18.43 | 18.43 | +0.01 |
| ss_cold | input | idle | 62.67 | 62.66 | -0.00 | 39.91 | 39.91 | -0.00 |
| ss_cold | stage1_high | 0p16ma | 99.02 | 98.80 | -0.22 | 17.84 | 17.99 | +0.14 |
| ss_cold | stage1_high | idle | 77.00 | 77.23 | +0.22 | 19.78 | 19.80 | +0.02 |
| ss_cold | stage1_low | 8ma | 102.96 | 102.88 | -0.08 | 16.76 | 16.75 | -0.02 |
| ss_cold | stage1_low | idle | 82.02 | 82.04 | +0.01 | 18.86 | 18.85 | -0.01 |
| ss_cold | stage2_high | 0p24ma | 93.63 | 93.63 | +0.00 | 29.44 | 29.46 | +0.02 |
| ss_cold | stage2_high | idle | 93.55 | 93.57 | +0.02 | 28.98 | 29.00 | +0.02 |
| ss_cold | stage2_low | 12ma | 93.59 | 93.59 | +0.01 | 29.42 | 29.43 | +0.01 |
| ss_cold | stage2_low | idle | 93.99 | 93.99 | +0.00 | 28.97 | 28.98 | +0.01 |
| ss_cold | least | | 62.67 | 62.66 | -0.00 | 16.37 | 16.38 | +0.01 |
| ss_hot | beta | idle | 93.70 | 93.69 | -0.02 | 27.43 | 27.43 | -0.00 |
| ss_hot | clamp_high | 0p21ma | 120.40 | 109.48 | -10.92 | 23.40 | 24.22 | +0.83 |
| ss_hot | clamp_high | 0p25ma | 80.32 | 80.39 | +0.07 | 23.00 | 23.00 | +0.01 |
| ss_hot | clamp_high | 0p27ma | 84.34 | 84.36 | +0.02 | 22.20 | 22.21 | +0.01 |
| ss_hot | clamp_high | 0p29ma | 86.44 | 86.44 | +0.00 | 21.63 | 21.65 | +0.02 |
| ss_hot | clamp_high | 0p31ma | 87.46 | 87.45 | -0.01 | 21.21 | 21.23 | +0.02 |
| ss_hot | clamp_high | 0p33ma | 87.85 | 87.84 | -0.01 | 20.88 | 20.91 | +0.02 |
| ss_hot | clamp_high | 0p35ma | 87.90 | 87.89 | -0.01 | 20.62 | 20.65 | +0.02 |
| ss_hot | clamp_high | 0p5ma | 86.15 | 86.14 | -0.01 | 19.57 | 19.60 | +0.02 |
| ss_hot | clamp_high | 12ma | 96.39 | 96.63 | +0.24 | 18.71 | 18.72 | +0.01 |
| ss_hot | clamp_high | 1ma | 81.99 | 81.97 | -0.01 | 18.61 | 18.62 | +0.02 |
| ss_hot | clamp_high | 4ma | 76.80 | 76.71 | -0.08 | 18.20 | 18.18 | -0.02 |
| ss_hot | clamp_low | 0p21ma | 94.10 | 94.20 | +0.10 | 24.93 | 24.92 | -0.01 |
| ss_hot | clamp_low | 0p25ma | 81.77 | 81.76 | -0.00 | 23.07 | 23.07 | +0.00 |
| ss_hot | clamp_low | 0p29ma | 87.61 | 87.60 | -0.01 | 21.93 | 21.93 | -0.00 |
| ss_hot | clamp_low | 0p33ma | 88.86 | 88.85 | -0.01 | 21.31 | 21.31 | -0.00 |
| ss_hot | clamp_low | 0p5ma | 87.18 | 87.17 | -0.01 | 20.22 | 20.22 | -0.00 |
| ss_hot | clamp_low | 1ma | 83.08 | 83.08 | -0.01 | 19.44 | 19.44 | -0.00 |
| ss_hot | input | 0p24ma | 79.60 | 79.58 | -0.01 | 34.20 | 34.20 | +0.00 |
| ss_hot | input | 12ma | 114.59 | 114.60 | +0.01 | 18.38 | 18.44 | +0.05 |
| ss_hot | input | 1ma | 99.31 | 99.31 | +0.00 | 26.77 | 26.78 | +0.00 |
| ss_hot | input | 4ma | 111.11 | 111.11 | +0.00 | 20.91 | 20.92 | +0.01 |
| ss_hot | input | idle | 55.84 | 55.84 | -0.01 | 44.45 | 44.45 | -0.00 |
| ss_hot | stage1_high | 0p16ma | 82.61 | 82.58 | -0.03 | 24.19 | 24.20 | +0.00 |
| ss_hot | stage1_high | idle | 62.96 | 63.25 | +0.30 | 15.28 | 15.50 | +0.21 |
| ss_hot | stage1_low | 8ma | 84.08 | 84.08 | +0.00 | 24.09 | 24.07 | -0.02 |
| ss_hot | stage1_low | idle | 66.12 | 66.11 | -0.00 | 15.67 | 15.66 | -0.01 |
| ss_hot | stage2_high | 0p24ma | 86.10 | 86.10 | +0.00 | 48.07 | 48.08 | +0.02 |
| ss_hot | stage2_high | idle | 84.43 | 84.46 | +0.02 | 41.98 | 42.13 | +0.15 |
| ss_hot | stage2_low | 12ma | 85.99 | 86.01 | +0.02 | 48.12 | 48.14 | +0.02 |
| ss_hot | stage2_low | idle | 85.29 | 85.30 | +0.01 | 41.95 | 41.98 | +0.03 |
| ss_hot | least | | 55.84 | 55.84 | -0.01 | 15.28 | 15.50 | +0.21 |
| ff_cold | beta | idle | 93.32 | 93.31 | -0.02 | 27.49 | 27.49 | -0.00 |
| ff_cold | clamp_high | 0p31ma | 59.12 | 59.06 | -0.07 | 25.47 | 25.52 | +0.05 |
| ff_cold | clamp_high | 0p33ma | 66.45 | 66.25 | -0.20 | 23.96 | 24.02 | +0.07 |
| ff_cold | clamp_high | 0p35ma | 70.10 | 70.03 | -0.07 | 22.80 | 22.86 | +0.06 |
| ff_cold | clamp_high | 0p5ma | 71.87 | 71.90 | +0.02 | 19.43 | 19.46 | +0.03 |
| ff_cold | clamp_high | 12ma | 59.82 | 59.81 | -0.01 | 14.81 | 14.83 | +0.02 |
| ff_cold | clamp_high | 1ma | 68.35 | 68.38 | +0.03 | 16.85 | 16.87 | +0.02 |
| ff_cold | clamp_high | 4ma | 62.57 | 62.58 | +0.02 | 15.01 | 15.02 | +0.01 |
| ff_cold | clamp_low | 0p33ma | 67.07 | 67.07 | -0.01 | 24.03 | 24.03 | -0.00 |
| ff_cold | clamp_low | 0p5ma | 72.69 | 72.68 | -0.01 | 19.96 | 19.96 | -0.00 |
| ff_cold | clamp_low | 1ma | 69.42 | 69.41 | -0.01 | 17.55 | 17.55 | -0.00 |
| ff_cold | input | 0p24ma | 88.14 | 88.13 | -0.01 | 30.85 | 30.85 | -0.00 |
| ff_cold | input | 12ma | 116.76 | 116.72 | -0.03 | 12.57 | 12.58 | +0.01 |
| ff_cold | input | 1ma | 105.21 | 105.20 | -0.01 | 22.97 | 22.97 | +0.00 |
| ff_cold | input | 4ma | 114.06 | 114.05 | -0.02 | 16.25 | 16.25 | +0.01 |
| ff_cold | input | idle | 68.18 | 68.18 | -0.00 | 39.91 | 39.91 | -0.00 |
| ff_cold | stage1_high | 0p16ma | 82.14 | 82.35 | +0.21 | 12.84 | 12.86 | +0.03 |
| ff_cold | stage1_high | idle | 70.28 | 70.43 | +0.15 | 16.90 | 16.91 | +0.01 |
| ff_cold | stage1_low | 8ma | 84.78 | 84.87 | +0.08 | 12.04 | 11.93 | -0.11 |
| ff_cold | stage1_low | idle | 75.02 | 74.99 | -0.03 | 16.11 | 16.10 | -0.01 |
| ff_cold | stage2_high | 0p24ma | 91.78 | 91.79 | +0.01 | 22.48 | 22.50 | +0.01 |
| ff_cold | stage2_high | idle | 91.66 | 91.67 | +0.00 | 22.42 | 22.43 | +0.01 |
| ff_cold | stage2_low | 12ma | 91.95 | 91.96 | +0.01 | 22.47 | 22.48 | +0.01 |
| ff_cold | stage2_low | idle | 92.03 | 92.03 | +0.00 | 22.40 | 22.41 | +0.01 |
| ff_cold | least | | 59.12 | 59.06 | -0.07 | 12.04 | 11.93 | -0.11 |
| ff_hot | beta | idle | 93.36 | 93.34 | -0.02 | 27.61 | 27.61 | -0.00 |
| ff_hot | clamp_high | 0p31ma | 71.87 | 71.85 | -0.02 | 24.06 | 24.13 | +0.07 |
| ff_hot | clamp_high | 0p33ma | 75.77 | 75.59 | -0.18 | 22.67 | 22.72 | +0.05 |
| ff_hot | clamp_high | 0p35ma | 79.40 | 79.28 | -0.11 | 21.72 | 21.76 | +0.04 |
| ff_hot | clamp_high | 0p5ma | 82.12 | 82.18 | +0.06 | 18.91 | 18.93 | +0.02 |
| ff_hot | clamp_high | 12ma | 67.54 | 67.59 | +0.05 | 16.12 | 16.16 | +0.05 |
| ff_hot | clamp_high | 1ma | 75.84 | 75.91 | +0.07 | 16.98 | 17.00 | +0.01 |
| ff_hot | clamp_high | 4ma | 68.94 | 69.00 | +0.06 | 15.81 | 15.83 | +0.02 |
| ff_hot | clamp_low | 0p33ma | 76.00 | 76.00 | -0.01 | 22.87 | 22.87 | +0.00 |
| ff_hot | clamp_low | 0p5ma | 83.19 | 83.19 | -0.01 | 19.46 | 19.46 | -0.00 |
| ff_hot | clamp_low | 1ma | 77.07 | 77.07 | -0.01 | 17.72 | 17.72 | -0.00 |
| ff_hot | input | 0p24ma | 79.92 | 79.90 | -0.02 | 35.17 | 35.17 | -0.00 |
| ff_hot | input | 12ma | 125.30 | 125.30 | +0.00 | 15.98 | 16.00 | +0.01 |
| ff_hot | input | 1ma | 101.15 | 101.15 | -0.00 | 27.11 | 27.12 | +0.00 |
| ff_hot | input | 4ma | 117.78 | 117.78 | +0.00 | 20.09 | 20.10 | +0.01 |
| ff_hot | input | idle | 60.45 | 60.45 | -0.00 | 44.74 | 44.74 | -0.00 |
| ff_hot | stage1_high | 0p16ma | 78.13 | 78.22 | +0.09 | 19.65 | 19.61 | -0.05 |
| ff_hot | stage1_high | idle | 56.34 | 56.51 | +0.17 | 14.91 | 14.95 | +0.04 |
| ff_hot | stage1_low | 8ma | 81.53 | 81.68 | +0.15 | 18.79 | 18.68 | -0.11 |
| ff_hot | stage1_low | idle | 59.16 | 59.12 | -0.03 | 15.11 | 15.09 | -0.02 |
| ff_hot | stage2_high | 0p24ma | 84.51 | 84.52 | +0.01 | 32.95 | 32.98 | +0.03 |
| ff_hot | stage2_high | idle | 84.09 | 84.11 | +0.02 | 31.16 | 31.17 | +0.01 |
| ff_hot | stage2_low | 12ma | 84.67 | 84.70 | +0.03 | 32.94 | 32.96 | +0.03 |
| ff_hot | stage2_low | idle | 84.91 | 84.92 | +0.01 | 31.13 | 31.14 | +0.01 |
| ff_hot | least | | 56.34 | 56.51 | +0.17 | 14.91 | 14.95 | +0.04 |
