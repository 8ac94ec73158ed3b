Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, and who
worked concrete cases through it by hand. A second reading of the plan later added three cases (S1 to S3). Each
finding below has the fix we carried into the design and the run that shows it closed. The figures in the last
column come from the whole sign-off run named in the README, on the schematic (no layout is extracted yet).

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
     - OUT rises from VBL through two inverting stages. Stage 1 is a 2.07 kohm transimpedance; the pole-zero is the input network of stage 2, which carries the gain (0.7 at DC, C_pz/C2 at high frequency). The inl bench prints the largest swing of any shaper node at 76.8 pC.
     - inl at every corner (swing_max_v, high_pct_fs)
     - largest internal swing 0.456 V (the second stage's gate node N2, ss_cold); INL at most 0.23 % FS (ss_hot)
   * - R2
     - Supply ripple: -30 dB from VDD to IN leaves 67 to 73 fC at 3 MHz
     - high
     - Regulating pair in its own well, 50 pF on VREF_IN at the pair, output cascodes whose gate follows the array gate, VCM moved to 0.55 V for their headroom, each shaper filtering its own references, stage-2 output referred to ground, and 2 pF from VDD to IN that cancels the ripple charge of the array gate's capacitance to ground.
     - ripple at every corner (q_1mhz_fc, q_3mhz_fc, vin_1mhz_uv, vin_3mhz_uv)
     - 1 MHz: 3.6 to 8.8 fC; 3 MHz: 6.8 to 15.0 fC; both met; V(IN) 23 to 45 uV at 3 MHz
   * - R3
     - Range ratio: 90 um^2 units in weak inversion give 2.3 to 2.9 % at 3 sigma
     - high
     - Units of W/L 151 and 255 um^2 (196/1.3 um in 8 fingers), each a separate instance so each draws its own mismatch; cascodes of equal density on both outputs.
     - mismatch, 30 samples (range_ratio); the array bench waits for the drawn array
     - 49.41 to 50.87 at 3 sigma, met
   * - R4
     - Pile-up at corners: the kit's R and C corners move the zero to 243 or 363 ns; a 1.28 pC pulse 2 us after 3.84 nC is missed or the comparator never re-arms
     - high
     - PZ3..PZ0 in the first cut: 16 codes of 3.9 % from -31 % to +27 %. The train searches the code at each corner. Rising trip at VTH, hysteresis below it, VTH at baseline + 3 mV.
     - train at every corner
     - codes 4 (ss), 8 (tt), 14 (ff); worst 0.59 % FS (ss_hot); every pulse triggered once
   * - R5
     - Pedestal: a 1 % idle residue alone gives 2.1 mV, and VBL made as I*R lands 1:1 on OUT_HI
     - high
     - IN sink and high idle sink as identical 50-unit groups on one gate line, the high sink cascoded to the IN level; VBL, VCM2 and VCM from one 8 um wide string (0.17 % sigma).
     - mismatch, 30 samples (pedestal, comparator_offset)
     - pedestal sigma 1.02 mV; comparator offset sigma 0.27 pC; both met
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
     - start-up 2.7 to 4.6 us, met
   * - R8
     - Noise budget: a PMOS pair at 0.4 mA cannot reach 1.5 nV/rtHz, and a beta-multiplier I_Q rises to 0.24 mA when hot
     - medium
     - Amplifier at 0.9 mA; I_Q from a weak-inversion beta multiplier on rsil, whose tempco nearly cancels U_T's (133 to 138 uA over the corners).
     - noise at every corner; power
     - 13.1 to 18.7 fC, missed at ff_cold (16.6) and ff_hot (18.7), pending; 3.75 mW
   * - R9
     - CPU: about 230 devices; 30 mismatch samples and the trains make the whole sign-off 45 to 70 minutes on 2 cores
     - medium
     - One thread a run; decks save only the nodes they read; the mismatch bench is one 15 us transient.
     - CI wall time, recorded in the README
     - 8 min 44 s of wall time on 8 cores
   * - S1
     - The sigma rows took absolute values, which read a true sigma about 40 % low
     - high
     - pedestal_mv and offset_pc are printed as signed deviations from the nominal 0.250 V baseline; only figures judged by a plain maximum are magnitudes.
     - mismatch, 30 samples
     - fixed: the 30 samples span -0.86 to +2.84 mV and -0.75 to +0.32 pC
   * - S2
     - The channel's rows are never re-run with the extracted array; 1 pF from the array gate to ground could add 21 fC of ripple
     - high
     - Not built yet: the rule (every row at every corner with the extracted array in place of the schematic) stands in the unit_array item of signoff/pending. The case holds: before the cancelling capacitor at IN, 1 pF added from the array gate to ground raised the 3 MHz ripple from 39.9 to 61.2 fC at ff_cold, and that capacitor only cancels what the schematic carries.
     - the channel configuration with the array's layout (not built)
     - open
   * - S3
     - The trim is too coarse for the comparator to re-arm: a zero 1.9 % short leaves +0.9 mV at 2 us
     - high
     - The calibration takes the smallest tail at or below baseline 2 us after 3.84 nC. A row of our own runs the train with the SiPM decay 2 % (half a trim step) longer than the one the trim was calibrated on.
     - train_detuned at every corner
     - worst 0.92 % FS (ss_hot), every pulse triggered once, met
