Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, and who
worked concrete cases through it by hand. A second reading of the plan later added three cases (S1 to S3). Each
finding below has the fix we carried into the design and the run that shows it closed. A review of the first cut
later added D1 to D5. The figures in the last column come from the whole sign-off run at commit 292c50c, at the five
corners with the unit array extracted and every other block as its schematic, unless a figure names another run; the
README gives the latest whole runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure now
   * - R1
     - Shaper polarity and swing: an inverting core falls while OUT must rise, and a passive pole-zero behind a flat core would need 1.19 V at 76.8 pC
     - high
     - OUT rises from its baseline (set by VCM2 and VCM) through two inverting stages. Stage 1 is a 2.07 kohm transimpedance; the pole-zero is the input network of stage 2, which carries the gain (0.7 at DC, C_pz/C2 at high frequency). The inl bench prints the largest swing of any shaper node at 76.8 pC.
     - inl at every corner (swing_max_v, high_pct_fs)
     - largest internal swing 0.376 V (ss_hot); INL at most 0.240 % FS (ss_hot)
   * - R2
     - Supply ripple: -30 dB from VDD to IN leaves 67 to 73 fC at 3 MHz
     - high
     - Regulating pair in its own well, 50 pF on VREF_IN at the pair, output cascodes whose gate follows the array gate, VCM moved to 0.55 V for their headroom, each shaper filtering its own references, stage-2 output referred to ground, and 2 pF from VDD to IN that cancels the ripple charge of the array gate's capacitance to ground.
     - ripple at every corner (q_1mhz_fc, q_3mhz_fc, vin_1mhz_uv, vin_3mhz_uv)
     - 1 MHz: 3.90 to 9.52 fC; 3 MHz: 5.43 to 16.08 fC; both met with the extracted array
   * - R3
     - Range ratio: 90 um^2 units in weak inversion give 2.3 to 2.9 % at 3 sigma
     - high
     - Units of W/L 151 and 255 um^2 (196/1.3 um in 8 fingers), each a separate instance so each draws its own mismatch; cascodes of equal density on both outputs.
     - mismatch, 30 samples (range_ratio); the array bench waits for the drawn array
     - 49.21 to 50.73 at 3 sigma at tt, met; the extracted array alone 49.45 to 50.56 (tt) and within 49.32 to 50.70 at the extreme corners; away from tt the channel misses (48.92 at ss_cold, 51.42 at ff_hot, make mismatch-corners), pending
   * - R4
     - Pile-up at corners: the kit's R and C corners move the zero to 243 or 363 ns; a 1.28 pC pulse 2 us after 3.84 nC is missed or the comparator never re-arms
     - high
     - PZ3..PZ0 in the first cut: 16 codes of 3.9 % from -31 % to +27 %. The train searches the code at each corner. Rising trip at VTH, hysteresis below it, VTH at baseline + 3 mV.
     - train at every corner
     - codes 4 (ss), 8 (tt), 14 (ff); worst 0.66 % FS (ss_hot); every pulse triggered once
   * - R5
     - Pedestal: a 1 % idle residue alone gives 2.1 mV, and VBL made as I*R lands 1:1 on OUT_HI
     - high
     - IN sink and high idle sink as identical 50-unit groups on one gate line, the high sink cascoded to the IN level; VCM2 and VCM from one string of wide rppd (0.17 % sigma at 20 uA and 8 um; the same area at 100 uA now). PED<3:0> trims what is left: eighths of a sink unit on the same line, 0.48 mV a code, code 8 no shift.
     - mismatch, 30 samples (pedestal, comparator_offset before trim; ped_trimmed after, each sample at its own code)
     - pedestal sigma 1.017 mV; comparator offset sigma 0.370 pC; both met. After the trim every sample within 0.225 mV of 0.25 V (row 0.3 mV, met)
   * - R6
     - Clipping: a clip above 240 uA saturates the high shaper on every low-range pulse, and its recovery before the next pulse was not budgeted
     - high
     - An active clamp in each shaper's first stage compares IIN with VCM and sinks up to 12 mA, with a 1 pF kick to its gate; both shapers are one design, so the low one clips only above its range.
     - train (3.84 nC then 1.28 pC) at every corner
     - the 1.28 pC pulse after 3.84 nC reads and triggers once at every corner
   * - R7
     - Bias-line noise against start-up: the sink gate line's kT/C passes the DC path, while start-up needs it settled within 10 us
     - medium
     - IN sink and high idle sink on one line, so its noise cancels at the high shaper; line filter 5.2 kohm and 2.4 pF; the bias bypasses the VREF_IN filter for the first 10 us.
     - noise and startup at every corner
     - start-up 3.32 to 5.34 us, met
   * - R8
     - Noise budget: a PMOS pair at 0.4 mA cannot reach 1.5 nV/rtHz, and a beta-multiplier I_Q rises to 0.24 mA when hot
     - medium
     - Amplifier at 0.9 mA; I_Q from a weak-inversion beta multiplier on rsil, whose tempco nearly cancels U_T's (133 to 138 uA over the corners).
     - noise at every corner; power
     - 13.42 to 18.25 fC, missed at ff_cold (16.25) and ff_hot (18.25), pending; 4.44 mW
   * - R9
     - CPU: about 230 devices; 30 mismatch samples and the trains make the whole sign-off 45 to 70 minutes on 2 cores
     - medium
     - One thread a run; decks save only the nodes they read; the mismatch bench is one 6.7 us transient whose pedestal trim starts from its own operating point; each trim search interpolates (four short runs); the trains step at most 6 ns, one train a bench; the bias start-up records end 40 us after the ramp, and a ready bench keeps the long records; the array's sign-off runs beside the channel's; the stab sweep runs each loop on its block fixture, where an operating point costs a sixth of the channel's at a lower priority.
     - CI wall time, recorded in the README
     - the run at a04402e took 40 min on 8 cores, the one at 199e71c 26.5 min, at bc3159a 1207 s; at e377a53, with the stab sweep on the block fixtures, 1004 s; at bf76b4e and c318281 1144 and 1209 s on a machine running a quarter to a third slower; at 292c50c, with the model bench's runs three at a time, the mismatch trim one operating point shorter and the array's operating point from a nodeset, 1146 s on the slower machine, 1092 s at e49fbee and 1051 s at 1b376b0 and 1023 s at 93ac6b9 (README)
   * - S1
     - The sigma rows took absolute values, which read a true sigma about 40 % low
     - high
     - pedestal_mv and offset_pc are printed as signed deviations from the nominal 0.250 V baseline; only figures judged by a plain maximum are magnitudes.
     - mismatch, 30 samples
     - fixed: the 30 samples span -1.74 to +1.95 mV and -0.55 to +0.86 pC
   * - S2
     - The channel's rows are never re-run with the extracted array; 1 pF from the array gate to ground could add 21 fC of ripple
     - high
     - Not built yet: the rule (every row at every corner with the extracted array in place of the schematic) stands in the unit_array item of signoff/pending. The case holds: before the cancelling capacitor at IN, 1 pF added from the array gate to ground raised the 3 MHz ripple from 39.9 to 61.2 fC at ff_cold, and that capacitor only cancels what the schematic carries.
     - every channel row at every corner with the extracted array; ripple at ss_hot and ff_cold for the sweep (signoff sim)
     - closed: every channel bench runs the extracted array; the 2 pF cancelling capacitor swept from 1.6 to 2.4 pF against it stays at 2.0 pF, where the worst ripple figure is least (15.9 fC)
   * - S3
     - The trim is too coarse for the comparator to re-arm: a zero 1.9 % short leaves +0.9 mV at 2 us
     - high
     - The calibration takes the smallest tail at or below baseline 2 us after 3.84 nC. A row of our own runs the train with the SiPM decay 2 % (half a trim step) longer than the one the trim was calibrated on.
     - train_detuned at every corner
     - worst 0.98 % FS (ss_hot), every pulse triggered once, met
   * - D1
     - The clamp's loop was judged only at 12 mA, its best point; near its onset it had 40.1 deg at ff_cold with 0.33 mA drawn from IN
     - high
     - The stab bench sweeps every loop over its signal range: the input loop at 0, 0.24, 1, 4 and 12 mA; each clamp on a 0.02 to 0.04 mA grid over its onset (the low shaper's with the extra current put into its own input, since IN reaches its onset only past 12 mA) and on to its top; each shaper stage at idle and at the top of its range; the bias core. 8 kohm in series with the clamp's 1 pF kick (bypassed by 0.5 pF) damps the clamp near onset; stage 1's Miller network is 1.4 kohm and 4 pF.
     - stab at every corner (least of every loop at every point, each on its block fixture); make stab-compare
     - least phase margin 55.84 deg (ss_hot, input loop at idle), least gain margin 11.93 dB (ff_cold, the low shaper's stage 1 at 8 mA); the clamps keep at least 59.06 deg and 14.83 dB from onset to 12 mA. The sweep runs on the block fixtures; on the whole channel (make stab-compare) the least margins agree within 0.17 deg and 0.21 dB (doc/stab_fixtures.md)
   * - D2
     - noise, ripple and inl ran the PZ code 8 at every corner while the trimmed channel uses 4 (ss) and 14 (ff): the gain read 8 % high at ss_hot
     - high
     - One trim module (rivaq/trim.py): each of noise, ripple and inl finds its corner's own code with the train's rule, on the high shaper alone fed as the range split feeds it; `make trim-fixture` shows that this picks the channel's code at every corner. The train searches there too and sets VTH from the channel's own baseline at that code. The mismatch bench stays at code 8.
     - noise, ripple, inl and train at every corner (pz_code); make trim-fixture
     - each bench picked 4 (ss), 8 (tt) and 14 (ff); make trim-fixture picked the channel's code on the shaper alone at every corner, tails within 0.04 mV
   * - D3
     - A failed operating point fell back to a transient one (VCMF at 0.08 V instead of 0.50 V) and the noise bench printed 203 fC
     - high
     - A run whose operating point fell back to a transient one, or whose gmin or source stepping failed, fails (command benches in rivaq/ngspice.py, deck benches through their post script). Nodesets on the filtered references, every open trim plate held to P by a switch, a 1 Tohm shunt on every node and gmin stepping without the direct Newton attempt.
     - every bench; tests/test_ngspice.py
     - no run of the last whole sign-off, of `make crossings` or of `make mismatch-corners` fell back or failed its stepping
   * - D4
     - Start-up was shown on the bias alone with 2 pF loads; in the channel the 1 Mohm reference filters took 120 to 260 us
     - high
     - Whole-channel start-up benches with 1 us and 100 us ramps: startup records the bias currents for 40 us after the ramp, ready the baselines past the timer's release. PON, a timer in the bias (a hundredth of a bias unit into 26 pF, about 160 us), holds transmission gates across the tap filters and the shapers' reference filters, which a string at five times its former current pre-charges. A row of our own, channel_ready: both baselines within 1 mV of final within 20 us of the ramp's end.
     - startup at every corner (startup, channel_ready); the startup_open fault
     - bias start-up 3.32 to 5.34 us, channel ready 5.91 to 10.77 us; the fault: README
   * - D5
     - ss transistors with fast R and C at 1.08 V and 85 C missed noise as ff_hot does; no locked corner crosses R and C against the transistors
     - medium
     - `make crossings` runs noise, ripple, inl, stab, startup, power and train at six crossings (doc/crossings.md).
     - make crossings
     - noise missed at ff_lowv_hot (18.2 fC), ss_fastrc_hot (18.3) and ss_fastrc_cold (16.3), pending with the noise row; every other row met at every crossing (doc/crossings.md)
   * - N1
     - Documents overstated the ready time after a few-microsecond dropout, IN at 12 mA, the hysteresis, and omitted the noise band
     - low
     - Narrowed in words in datasheet and README; circuit unchanged
     - runs outside the benches
     - none given
