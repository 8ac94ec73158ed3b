# Design failures

Each note gives what went wrong, why, and what we changed. They are in the order we met them. Every figure in
them comes from a schematic simulation made while designing, either of the block alone on its own test deck or of
the whole channel on the project's benches (noise, ripple, stab, train), except those under Unit array layout, which
come from the kit's DRC deck and from Magic's extraction of the drawn array, and those under Spectrum stream, which
come from the Python stream of `rivaq/spectrum.py`. None comes from the model.

## Input buffer and range split
- **VREF_IN rode the supply.** In the channel, VDD to V(IN) was -8 dB at 1 MHz. The regulating pair had its bulk on
  VDD, so its gate-bulk capacitance dragged VREF_IN, which the bias feeds through 100 kohm. We put the pair in its own
  well on the tail.
- **VREF_IN followed the tail.** With the bulk fixed, V(IN) still rippled at -18 dB: the pair's gate capacitance ties
  VREF_IN to the tail, which follows IN. A 50 pF cap_cmim at the pair gate holds the reference and also filters the
  noise of the 100 kohm feed.
- **The array coupled the supply into OUT_HI.** Without output cascodes, the drain junctions, gate-drain overlap and
  channel-length modulation of the 50 high units put 57 uA/V of supply ripple into the shaper input (about 70 fC for
  3 mV against the 32 fC rows). We added cascodes whose gate follows the array gate, and moved VCM from 0.70 V to
  0.55 V to give them room at 1.08 V.
- **High idle sink ran 10 % high.** With its drain at the shaper input instead of 0.2 V, a sink unit drew 10 % more
  than the IN sink even at L = 12 um. A cascode now holds the sink drains near 0.2 V.
- **Input loop at 12 mA nearly unstable.** A 310 ohm compensation resistor left 2 to 7 dB of gain margin at 12 mA; 100 ohm
  gives at least 15 dB.
- **Cascode gate tied to a fixed voltage.** It left the cascode 46 mV out of saturation at idle at ss_hot, and the
  resistor's temperature drift moved it further. The gate now follows the array gate through an NMOS follower.
- **Cascode-bias noise.** The short mirror feeding the sink-cascode replica put its 1/f current across 64 kohm and
  moved the high idle sink's drain: 12.6 fC of input noise at ss_hot. Long mirror devices and 10 pF on the cascode
  gate took it out.
- **Sinks in triode when hot.** Sink units of W/L 0.5 had 0.23 V of V_dsat at a 0.2 V drain, so the idle residue
  followed the high sink's drain level. Units of 10/10 um keep 12 to 74 mV of margin.
- **Units out of saturation at 12 mA, ss_hot.** The narrow output cascode needed 0.31 V; a cascode twice as wide and a
  wider follower leave 30 mV.
- **Longer input device for supply rejection.** 1600/0.5 um did not help: the supply reaches IN through the device's
  drain capacitances as much as its output conductance. Reverted; more loop gain at 3 MHz was used instead.
- **Gain margin at 12 mA.** Halving the compensation capacitor with a larger series resistor left 7.8 dB at ss_cold;
  143 ohm and a stronger fold-sink reference give 12.9 dB.
- **Larger regulating pair.** 3200/0.5 um added capacitance at IN and coupled the tail into VREF_IN; reverted.

## Shaper
- **First stage dead at ff_cold.** Unequal finger widths in an NMOS mirror gave 217 uA of tail against 160 uA and
  starved the cascode branches. Every mirror now uses equal unit fingers.
- **Clamp on V1 latched.** A clamp driven from V1 pulled IIN low, which held V1 low. The clamp now compares IIN with
  VCM through a 1:3 pair that trips about 40 mV above VCM.
- **Clamp rang at 200 MHz.** Two integrators sat in its loop (the clamp gate and IIN). 410 ohm and 5.4 pF from the
  gate to ground damped it at first. The gate now has no network to ground: the kick capacitor from IIN (below), in
  series with 8 kohm bypassed by 0.5 pF, damps the loop instead.
- **Supply ripple at OUT.** The Miller capacitor sat on a node that follows VDD (0.68 mV at 3 MHz for 3 mV). An NMOS
  output stage and a stage-2 pair in its own well bring it to 7 to 21 uV.
- **Compression at full scale.** A 40 pF output capacitor slew-limited the 180 uA output stage (4.5 % low at
  76.8 pC). The output pole is now 1 kohm and 20 pF with 240 uA.
- **Range ratio read 40, then 58.** The high shaper's swing kicked the shared VCM2 and VCM lines through its input
  pairs and the low shaper read the kick. Each shaper now filters its own copies through 1 Mohm (20 pF on VCM, 40 pF
  on VCM2); the ratio is 50.08 at the mean.
- **IIN ran to 1.17 V on a clipped pulse.** The clamp amplifier's 40 uA drove a 5.4 pF gate network. A 1 pF kick
  capacitor from IIN to the clamp gate, in place of the network, turns it on within a nanosecond.
- **More second-stage current did not lower the noise.** The pair's noise is mostly 1/f and gate terms, and the bias
  diode's share grew; reverted.
- **Trim did not reach the fast corners.** With 1.25 pF steps code 15 left a +1.5 mV tail at ff_cold, so the comparator
  did not re-arm and the train missed two pulses. Steps of 1.5 pF (3.9 %) on a 26.6 pF fixed part span -31 % to
  +27 %; ff_cold now uses code 14.
- **Clamp at its onset had 39 deg.** The stab bench judged the clamp only at 12 mA, its best point (68 to 73 deg).
  Swept from its onset, it had 38.9 deg at ff_cold with 0.32 mA drawn from IN, and 42.1 deg at ss_cold. Near onset
  the clamp device carries a few uA, and its gm is too small for the 1 pF kick to split the gate pole from the IIN
  pole (C1 to a saturated V1, behind R1), so both sat below the 10 to 15 MHz crossing. 8 kohm in series with the
  kick puts a zero at 13 MHz, and 0.5 pF across the resistor keeps the kick capacitive above 40 MHz, where the loop
  crosses at high current. IIN also rises less on a clipped pulse (0.81 V against 0.89 V at tt), since at the edge
  the amplifier's 40 uA charges 0.33 pF instead of 1 pF.
- **First stage lost its gain margin with signal.** Swept over its range, stage 1 had 7.7 dB at ff_cold with
  0.16 mA at its input, against 12.9 dB at idle. The 2 kohm nulling resistor put the Miller zero below the crossing,
  so the loop gain flattened there and crossed near 240 MHz among the parasitic poles, the more so as xmo1's gm
  grew with signal. 1.4 kohm, close to 1/gm of xmo1 at full scale, with 4 pF in place of 3.2 pF, fixes it.
- **Off trim capacitors floated.** With its switch off, a trim capacitor's plate had no DC path but junction leakage
  (0.10 V at ss_cold against 0.47 V on P), so the operating point hunted for it. A small switch, on while the bit is
  off and driven by the bit's inverse, now ties the plate to P: the capacitor holds no charge and carries no signal.
  The tails 2 us after 3.84 nC at codes 0, 4, 8, 14 and 15 moved by less than 1 uV.

## Bias and comparator
- **Core drifted +5000 ppm/K.** An NMOS-pair core ran in moderate inversion. The core is now a weak-inversion PMOS
  pair over rsil, whose +3100 ppm/K nearly cancels that of U_T.
- **VBL sigma 1.06 %.** Source resistors in the core multiplied the NMOS mirror's error, and narrow rppd added its
  width spread. A degenerated mirror with 800 um^2 devices and an 8 um wide string give 0.17 %.
- **Start-up creep.** With core loop gain 0.65 the currents crept for 10 us after a 1 us ramp. At loop gain 0.33 they
  settle in 2.7 to 4.5 us.
- **VREF_IN slow to start.** 50 pF behind 100 kohm took 27 us. A switch bypasses the filter for the first 10 us.
- **Hysteresis 3.1 mV.** A narrow mirror device and a large source resistor; equal 0.8 um fingers and 1 kohm give
  1.7 to 2.2 mV.

- **Pre-charge switches let go before the bias settled.** The first whole-channel start-up bench drove NMOS
  bypass switches across the 1 Mohm reference filters from the VDD-ramp kick node, which decays slowly. At 0.5 V
  sources an NMOS needs about 0.9 V on its gate, so the switches opened 4 us after a 1 us ramp and the baselines
  still drifted 20 mV at 80 us (tt). The kick is now squared up by two inverters into PON, and the switches at VCM
  and VCM2 levels are transmission gates.
- **The string could not pre-charge its loads.** With the switches on, about 210 pF of filtered references (VREF_IN,
  each shaper's VCMF and VCM2F, the tap capacitors) hung on a 20 uA, 27.5 kohm string: 6 us a time constant, and the
  baselines 0.3 mV/us off at 12 us. The string now runs 100 uA through a fifth of the resistance at the same area,
  and its gate filter is 25 kohm so the larger source device keeps the 1.3 us pole; baselines are within 1 mV of
  final 9.6 us after a 1 us ramp at tt.
- **No kick survives a 100 us ramp.** On the slow ramp, the kick current C dV/dt (24 nA on 2 pF) was smaller than the
  drain that lets PON go within 15 us of a fast ramp, so PON never rose; and the string reaches its final current
  only when VDD is near 1 V, at the end of the ramp. PON is now a timer: a hundredth of a bias unit charges a
  capacitor to the inverter's threshold. With 13 pF (80 us) the timer, which starts with the core near 0.4 V, ran
  out before the end of the 100 us ramp at ff_hot, and the baselines took 94 us to settle; 26 pF (about 160 us) covers it.
- **Whole-channel start-up stopped at ff_cold.** The comparator trips as OUT_HI rises through VTH, and with gear
  integration its edge near the bond wire cut the step to 1e-19 s ('timestep too small'). The start-up deck
  integrates with the trapezoidal rule, as the train's decks do. With steps of up to 200 ns it still stopped there
  when the timer was lengthened, until the package pin's capacitance was added to the bench (below).
- **Ready time given for any start.** The documents gave the ready time for every 1 to 100 us ramp, but both
  start-up benches ramp VDD from 0 V. The timer's 26 pF discharges only through the timer device's drain junction and
  its 1 Mohm, so after a dropout of a few microseconds it is still charged when VDD returns: PON does not rise, the
  reference filters are not pre-charged, and the baselines settle far later than 20 us, moving by tens of
  millivolts, with TRIG firing with no input (runs of a dropout outside the benches). The datasheet and README now
  give the ready time for a start from a discharged chip and say what a dropout does; the circuit is unchanged.
- **Hysteresis given as a measured range.** The documents gave 1.5 to 2 mV, the comparator's design value, which no
  bench measures. I_h, from a one-finger PMOS copy, and R_s, in rppd, move apart over the corners; a DC sweep of VTH
  on the idle channel, outside the benches, read it at or just under 1.5 mV at tt and below 1.5 mV at ss_cold. The
  datasheet now gives 1.5 to 2 mV as the design value and says so.

## Channel
- **Supply ripple through the array gate.** The array gate follows the supply, so its capacitance to ground (mostly
  the input device's drain) draws ripple current through the diode-side units, which the high units mirror into the
  shaper: about 21 fC per pF at 3 MHz, and 36 to 46 fC in all against the 32 fC row. A 2 pF cap_cmim from VDD to IN
  puts the same charge into IN, so the input device carries it and the array current stays put. With the ripple
  cancelled there, the input loop's compensation went from 40 to 60 pF for phase margin.
- **IN said to be held at 0.20 V up to 12 mA.** The regulating amplifier runs out of range toward 12 mA, and the
  common-gate device then finds its gate drive by IN falling: at the peak of the largest low-range pulses IN falls
  toward VSS (runs outside the benches). The charge held meanwhile on the SiPM's capacitance comes out later and the
  low range stays on its line, so no row is missed. The datasheet's pin table and the README now say that IN sits at
  VREF_IN at idle only.

## Benches and measurements
- **Noise bench gave no data.** A `.save` of one node left `.noise` nothing to work with. The deck saves everything.
- **Pulse list read the subcircuit line.** The inl measurement took `.subckt sipm_pulse` for a pulse. It now reads
  instance lines only.
- **Noise, ripple and INL read at code 8.** Their decks fixed PZ3..PZ0 at code 8 while the trimmed channel uses 4 at
  ss and 14 at ff, so at ss_hot the gain read 8 % high and the noise 0.4 fC low. Each of these benches now finds its
  corner's own code with the train's rule before it measures.
- **Operating point from a transient.** At ss_cold with code 4 every stepping method failed on an earlier netlist,
  ngspice went on from a transient operating point with VCMF at 0.08 V instead of 0.50 V, and the noise bench printed
  203 fC. The filtered references, the bias taps and the sink line now have nodesets, the off trim plates a DC path,
  and a run whose stepping failed or that fell back to a transient operating point fails, in command benches and in
  deck benches alike. On the current netlist the searches at ss_cold and ff_cold over codes 0, 4, 8, 14 and 15 find
  the operating point by gmin stepping every time.
- **Trim search on the shaper alone read up to 1.4 mV low.** With the SiPM current fed straight into IIN, the
  shaper-alone tails fell 0.1 to 1.4 mV below the channel's at ss_cold and ff_cold. The array's mirror pole slows as
  the current falls, which stretches the decay that the trim cancels. With the array's diode and high sides in the
  fixture the error was 0.1 to 0.3 mV, and with the idle current taken from the fixture's own bias, as I_Q is in the
  channel, at most 0.11 mV.
- **Trim search stopped on a warning.** A 'singular matrix' warning that gmin stepping recovered was taken as a failed
  run. Only errors and aborted analyses fail a run now.
- **Train stopped at 32 us.** The bench's bond wire and pad capacitance formed an undamped 5 GHz tank on the supply
  ('timestep too small'). The wire's resistance is now in series with its inductance and the pad capacitance is gone.
- **Detuned train stopped at 22 us at ff_hot.** The bond wire and the chip's supply capacitance still rang with too
  little damping ('timestep too small' at the wire node). A 5 ohm resistor across the wire's inductance stands for its
  high-frequency losses; at 1 and 3 MHz it changes nothing.
- **A dead bias looked settled.** A core that never starts reads flat at leakage level. The start-up measurement now
  counts a current that ends below 1 uA as not started for the whole record.
- **Trains still stopped, at other corners.** With the wire damped, the whole sign-off stopped the train at ss_cold
  and the detuned train at tt, both at the comparator's trip on the 1.28 pC pulse ('timestep too small' at the wire
  node): the comparator's edge current had no charge to draw from on chip but through the wire. The channel now has
  20 pF of cap_cmim decoupling from VDD to VSS, and the bench has the supply pad's 1 pF; with the 5 ohm loss the wire
  and 21 pF resonate near 1.1 GHz with a Q under 1. Both runs, and the detuned train at ff_hot, finish.
- **The train stopped at ff_cold after that.** The whole sign-off then stopped the train at 9.56 us at ff_cold, on
  the comparator's falling edge. With gear integration every step from 4 ns down failed, to 6e-21 s, where the bond
  wire's L/h (1e11 ohm) against the decoupling's C/h swamps double precision. Any small change to the bench moved the
  stop to another corner or time. The train's decks now integrate with the trapezoidal rule; all ten train runs
  (both train benches at the five corners) finish.

- **Comparator edges still stopped the train and the start-up.** With the extracted array in the channel, the whole
  sign-off stopped the train at ss_hot and the start-up at ff_cold ('timestep too small' at the bond wire's outer
  node, 6e-20 s), although both decks integrate with the trapezoidal rule. That node held only the wire's
  inductance and resistors. The bench now has the package pin's 0.5 pF there, and the start-up at ff_cold runs
  through the edge.

- **Stage loops judged past their range.** A DC current moves V1 by its whole I x R1, more than a shaped pulse
  does, so at 0.24 mA stage 1 sat saturated (loop gain below 1 at ss_hot) and the clamp was already on. The stage
  loops are judged at idle and at 0.16 mA at their own input, which holds V1 where a 76.8 pC pulse peaks at ss_hot.
- **The stability sweep took 14 minutes a corner.** Every point is an operating point and two AC sweeps of the whole
  channel; 66 points took about 14 minutes at one corner, and a failed gmin stepping at one low-clamp point at
  ff_hot failed the run. The sweep keeps the points that judge each loop: the input loop at its five currents, each
  clamp on a 0.02 to 0.04 mA grid over its onset and then to its top, each stage loop at idle and at the top of its
  range.

- **The last whole sign-off stopped three runs.** The stability sweep at ff_cold had a point where gmin stepping
  failed and source stepping completed, which the first form of the operating-point rule failed; the start-up at
  ff_hot and the detuned train at ff_hot still stopped at a comparator edge next to the bond wire, package pin or
  not. Source stepping's point is a converged DC solution, so the rule now fails a run only when every stepping
  method failed (the transient-op fallback of the review's case). The start-up bench holds VTH above every baseline,
  since the comparator's trip is not what it judges. A retry of a stopped train with smaller steps did not serve:
  signoff voids a run whose command saw an ngspice error at all. The trains now take steps of at most 4 ns from
  the start.

- **The start-up fault is caught only narrowly.** With the start-up device open (the planted fault), the core of
  the channel still starts from leakage and the capacitive kicks of a 1 us ramp, in 9.3 us at tt and 9.1 us at ss_hot
  against 4.3 and 5.2 us, and misses the 10 us row only at ff_cold (10.5 us) and ss_cold (still moving at the end of
  the record). Not mended yet: the fault needs a bench point where a core without start-up stays off.
- **Noise figures given without their band.** The channel is DC-coupled through the pole-zero network, so the
  front end's 1/f noise reaches OUT_HI with no low-frequency roll-off and the integrated figure grows as the band's
  lower end moves down; the documents did not say which band. The datasheet and README now state the noise bench's
  band, 100 Hz to 1 GHz, and the 38.4 pC pulse whose gain refers the output noise to the input.

## Unit array layout
- **Via2 arrays too dense.** The first DRC run of the array found 777 V2.b1 markers. Via2 arrays larger than 3 x 3
  at a 0.45 um pitch left 0.26 um between cuts, where such arrays need 0.29 um. Via2 now has a 0.50 um pitch.
- **D_LO carried 0.46 pF of wiring.** Every row has a full-width track for each output, so every unit has the same
  metal over it, and D_LO's seven 2 um tracks gave it about half of D_HI's wiring (the schematic had estimated
  10 fF). D_LO carries one unit's current, so its tracks are now 0.8 um wide and its trunk 1.5 um, which gives
  0.29 pF.
- **The extracted array made the channel 18 times slower.** Magic extracts one transistor a finger, dummies
  included: 1,224 PSP devices for 101 units. With it in the channel, a 5 us idle transient took 4 min against 14 s
  on the schematic, because Newton needed about 23 iterations a time point against 3.4. The whole sign-off would
  have run for hours. The channel now simulates the same extraction with each unit's eight fingers merged into one
  device (widths and junction areas summed) and the all-VDD dummies dropped, as LVS merges them, with every wiring
  capacitor kept (`layout/merge_fingers.py`, `make extracted`); the iterations a time point fall back to 3.3.
- **Two layout builds at once failed.** The kit's PCell library writes its preprocessed modules to the temporary
  folder under fixed names, and the two layout faults, built at the same time, raced on them
  (FileNotFoundError on bondpad_code_pre.py). Each layout build now has its own temporary folder.

## Mismatch away from typical
- **The comparator never tripped at ff_hot.** The mismatch bench's VTH ramp ran from 0.27 to 0.23 V, and the idle
  baseline is 0.274 V at ff_hot (0.228 V at ss_cold), so VTH started below it and 28 of 30 samples found no trip.
  The ramp now runs from 0.32 to 0.18 V.
- **Two samples at ss_cold found no operating point.** With the rule that a transient-op fallback fails the run, two
  of 30 mismatch samples at ss_cold failed: gmin and source stepping both diverged, with the bias resistors' nodes
  running past r3_cmc's vmax. A 1 Tohm shunt from every node to ground (`rshunt=1e12` in the simulator options)
  lets dynamic gmin stepping complete there; it moves no figure that a 1 Mohm filter sets by more than 1 ppm.
- **Gmin stepping failed in the stability sweep.** At ff_slowrc_hot one clamp point (0.33 mA) failed dynamic and
  true gmin stepping, and only source stepping found the point, which the run rule counts as a failed run. The
  direct Newton iteration never converges on this channel; skipping it (`noopiter`) starts gmin stepping from a
  clean state, and it completes at that point and at the two ss_cold mismatch samples.

## Sign-off time
- **The whole sign-off took 29 minutes on 8 cores** (a run of both configurations in a fresh clone, before the fixes below). After the stab sweep, the whole-channel start-up and the
  extracted array, the channel's sign-off alone took 24 min and the array's 6 min. The largest costs: dynamic gmin
  stepping took 7 to 10 s an operating point, and the stab sweep finds 62 a corner; every bench that refers to the
  gain searched the trim code in six runs; the start-up records ran 261 and 360 us for both the bias currents and the
  baselines, and the fault reruns them; the detuned train searched the code again in its own bench, and the
  benches of our own rows ran last, on few cores. Fixes: the search interpolates (four runs); the
  start-up bench records 40 us after each ramp and a ready bench keeps the long records; both trains run in one
  bench after one search; the mismatch and inl records are shorter; `make test` runs the array's sign-off beside
  the channel's.
- **Still 26.5 minutes, then 20.1.** In the run at 199e71c the sign-off took 1590 s. Its timeline (each run
  folder's first and last file) showed eight jobs busy to the end of the channel's rows and then long tails: the last
  stab corners started after all five trains (each job two trains, about 500 s) and ran alone, and the faults ran on
  two of the eight cores, while the array's sign-off had taken a share of the cores from the start. The operating
  point itself could not be made cheaper: the direct Newton iteration converges in 5 iterations from a complete
  nodeset of the same corner but not from another corner's, and fewer iterations a gmin step hung one (above).
  Cut: the trains step at most 6 ns (4 before; peaks within 0.04 % FS), the noise and ripple gain pulses 5 ns
  (2 before; gain 0.08 % higher), the trim fixture's pulse starts 0.5 us into its record (2 us before; same codes and
  tails), the mismatch record is 1 us shorter and its pedestal trim starts from the transient's own operating point
  at code 8 (two or three operating points a sample where it took three or four), the two trains are two benches
  (ten jobs of half the length), and the array's sign-off runs at nice 10, so it takes the cores the channel leaves
  idle. The whole run at bc3159a took 1207 s (channel rows 978 s, faults 228 s), with the ratio_units fault's model
  bench running four corners and then the fifth alone. With 10 jobs at once for the channel's sign-off the whole runs
  at 005f8e7 and ffb6b3a took 1228 and 1260 s, so the channel's sign-off runs on 8 again; the run at dbf382d, on 8,
  took 1356 s, so runs of one configuration differ by more than 100 s. Not met.
- **Source stepping alone failed in the stab bench once the pedestal trim was in.** A whole sign-off with the
  trim failed two points of the stab sweep at ss_cold (clamp at 0.31 mA, stage 1 at 0.16 mA), which had converged
  that way before; at idle it had also taken 40 to 50 s at ss_cold. Which method converges depends on small changes
  to the circuit, so the stab bench and the mismatch bench's pedestal trials went back to gmin stepping first, with
  source stepping as its fallback, and the sign-off takes that time.
- **The train stopped at a comparator edge again.** After the pedestal trim was added, the nominal train at ff_cold
  stopped at 18.5 us, as TRIG fell, with 'timestep too small' at the bench's supply_wire. Putting the package pin's
  0.5 pF behind a 2 ohm lead let that deck finish, but then the train at ss_hot stopped as TRIG rose; a damped
  trapezoidal rule (xmu 0.4) with 50 Newton iterations a step let both finish but stopped the detuned train at
  ff_cold and moved the full-scale figure by 0.5 %; gear with 50 iterations stopped at ff_cold too. The comparator's
  second-stage output and its inverters' nodes carried no wire load: with 10, 5 and 5 fF estimated there, both
  failing decks ran to their ends. With those loads and the 2 ohm lead together, the channel's operating point at
  ss_cold (code 4) then failed every stepping method in the noise, ripple and inl benches, while either change
  alone converged. The comparator keeps the loads, the pin sits on the wire as before, and the trains get 50 Newton
  iterations a step. In the next whole run (commit f3af780) every train finished, but the inl bench at tt and one
  mismatch sample stopped the same way, under gear; every bench now gives Newton 50 iterations a step (commit
  405c97e), which did not help: the inl bench at tt stopped again at the same time point. The inl, noise and ripple
  benches, which do not judge the comparator, now hold VTH above every output, as the start-up benches do. The next whole run (commit fee8291) still stopped one mismatch sample at tt (sample 16, at 3.54 us,
  the comparator's trip on the VTH ramp). The node between the supply source and the wire held only the wire's
  0.2 ohm and the pin's 0.5 pF, a 0.1 ps time constant, so the wire was first taken straight from the source to the
  chip's VDD with its loss resistor: that sample then ran to its end (ratio 49.70). With steps of at most 6 ns (to
  save time) a train at ff_cold then stopped at 6.41 us, the comparator's edge on a 1.28 pC pulse, with 'timestep
  too small' at the chip's VDD; it ran without the wire's inductance, or with 5 fF on the comparator's steering node
  h (between the hysteresis current source and its two switches, which had only its devices' capacitance), and every
  comparator node got its wire load. The next whole run (commit b49eee0) stopped the train at ff_cold again, at the
  last pulse (32.40 us, again at the chip's VDD), after a change that only moved its operating point within
  tolerance. Its waveforms showed the inverter node ob alternating in sign at every step, the trapezoidal rule's
  ringing on a stiff node, ahead of the stop. Fix: the bench's supply keeps the wire's 0.2 ohm and leaves out its
  1 nH, which at the shaper's 120 ns and the ripple rows' 1 and 3 MHz is below that resistance (19 mohm at 3 MHz);
  every bench and fixture then takes the corner's gear integration, where the trains, the start-up, ready and model
  benches and the trim search had been given the trapezoidal rule to get past the wire. All five trains, and the
  start-up, ready and model benches at ff_cold, then ran to their ends.
- **A train stopped at a comparator edge at a crossed corner, with no bond-wire inductance.** In `make crossings` at
  ab41b84 the detuned train at ff_slowrc_cold stopped at 10.78 us ('timestep too small' at the chip's VDD) under gear
  with steps of at most 6 ns; the same deck with at most 4 or 5 ns ran to its end (0.70 and 0.69 % FS). A second run
  of a stopped train with 4 ns steps was then tried in the train benches (commit 005f8e7). In the next whole run the
  detuned train at ss_hot, whose deck differed from the green run at bc3159a only in how its 6 ns step was written
  ("6.000e-09" for "6n"), stopped at 25.17 us at the comparator's falling edge after a clipped 320 pC pulse, and
  signoff voided the run because the bench's output named the stop: any ngspice error voids a run. The second run
  was taken out, and the decks are again those of the run at bc3159a. The same failing deck ran to its end with
  reltol 1e-3, with trtol 1, with 30 fF on the comparator's x2, without the kit buffer on TRIG, or with the supply
  tied straight to VDD, and stopped again with the 1 Tohm shunts removed: any small change moves the stop, so none
  of these is a fix. Its waveforms show the comparator in a slow falling edge (x2 rising 80 mV a 6 ns step) when
  Newton stops converging at every step down to 1e-20 s. Paused 9 ns before the stop (`stop when`) and resumed, the
  same deck ran to its end, with its options as they were and with each of reltol 1e-3, vntol 1e-5, abstol 1e-10,
  chgtol 1e-12, trtol 1, 200 iterations a step or the trapezoidal rule set at the pause: the pause alone changes the
  step history enough, so the stop could not be examined that way. The cause is not found; the stops at comparator
  edges stay the sign-off's main open problem, and a run can fail on one at any corner.
- **Fewer Newton iterations a gmin step hung an operating point.** With `itl2=20` in every bench (20 iterations a
  gmin step where the default gives 50), the stab sweep's 62 operating points a corner each took a fifth to a half
  fewer iterations, and noise, inl and model at ss_cold passed; in the whole run at b49eee0 the model bench's split
  fixture at ss_hot then spent over seven minutes in gmin stepping (with 10 iterations a step an operating point at
  ss_cold had taken 26 000). Smaller steps after each failure make the stepping crawl. The option was taken out.
- **Every stepping method failed at a stab point after the supply fixture changed.** In the whole run at de5f490
  the low clamp's point at 0.21 mA at ss_cold failed dynamic gmin, true gmin and source stepping (the run rule
  failed the stab bench), where it had converged before the bench lost its supply node; the DC circuit was the same,
  only the matrix had changed. With 100 Newton iterations a gmin step (`itl2=100`, the stab deck only) it converges,
  at a quarter more iterations an operating point; the whole stab sweep at ss_cold then converged at every point.
- **Source stepping alone failed on the trim fixture.** With `gminsteps=0` in every bench, source stepping failed on
  the high shaper's trim fixture at ss_cold, code 15, which dynamic gmin stepping solves; with spice3 gmin stepping
  first, the same point then completed by source stepping. Which method converges depends on the start.
- **Source stepping again, and not kept.** In the whole run at 4e614b8 the stab sweep took 421 to 636 s a corner,
  most of the channel's CPU: its 62 operating points a corner each took 1300 to 1500 Newton iterations under
  dynamic gmin stepping (1464 and 1321 at tt, idle and 0.24 mA; 90 % of the time in the device loads). Source
  stepping alone (`gminsteps=0`) took 134 and 422 there and found the same points: with it and 100 iterations a
  step, the stab sweep at the five corners gave responses equal to 1e-13 and took 92 s (ff_hot) to 310 s (ss_cold)
  a corner, 142 s at tt against 369 s with gmin stepping, each run alone; with 50 iterations a step it failed at
  ss_cold at the 41st point. But at the crossings it failed at idle at ss_highv_cold and ss_fastrc_cold, and so did
  spice3 gmin stepping (10 steps) with source stepping after it at ss_fastrc_cold. With `gminsteps=0` in every
  bench, the channel's decks converged at four corners, but at ss_cold the trim fixture (code 15), the train's
  channel and the low shaper's model fixture failed; in the mismatch bench it cut a sample at tt from 40 to 25 s
  (30 of 30 converged) but failed 2 of 30 samples at ss_cold. Starting the pedestal trials' operating points by
  direct Newton from the transient's end (without `noopiter`) took longer (1400 iterations for the trial at code
  11). The gmin steps themselves converge slowly: the shaper fixture alone takes 1001 iterations with 50 a step and
  2147 with 200, and gmin factors from 1.5 to 100 changed the count by at most 15 %. Every bench stays on dynamic
  gmin stepping.
- **The stab sweep moved to the block fixtures: 1004 s.** The whole run at 48f4bc3 (the decks of bc3159a, with
  nothing else running on the machine) took 1347 s, the channel's rows 1118 s, and the stab sweep's run folders took
  2450 of the 8230 s of the channel's. Every loop at every point now runs on the fixture that the trim search and the
  model bench use (`rivaq/stab_fixtures.py`: the split fixture for the input loop and the bias core, each shaper's
  fixture for its clamp and stages), where an operating point takes 0.9 s against 6.1 s on the channel at tt; the
  sweep takes 57 to 79 s a corner alone. `make stab-compare` ran both sweeps at the five corners: the least margins
  agree within 0.17 deg and 0.21 dB, every point within 0.30 deg and 0.21 dB but two at the clamps' onsets
  (`doc/stab_fixtures.md`). The whole run at e377a53 took 1004 s (channel rows 737 s, faults 266 s). What is left at
  the end: the ratio_units fault's model bench runs four corners at once and then the fifth, 237 s of the faults'
  266 s with one to three jobs running.
- **Then 1278 s with the same work.** The next whole run, at bcea997 (documents only after e377a53), took 1278 s:
  every figure the same, but 145 CPU-minutes against 114, so the machine itself ran about a quarter slower; its
  faults took 308 s, 271 of them the ratio_units fault's model bench, four corners and then the fifth. With 10 jobs
  for the channel's sign-off on the 8 cores (84d10c9) that bench runs its five corners at once and the faults took
  229 s, but the whole run took 1206 s with 153 CPU-minutes. Trains with steps of at most 8 ns were about 15 % faster but
  read full scale 0.14 % FS off those with 6 ns (1.82 against 1.69 %), and the ready bench with steps of at most
  500 ns or 1 us moved channel_ready by up to 0.3 and 0.45 us: neither was kept. The stab fixtures went to the
  default 50 Newton iterations a gmin step (same margins at every point, every point converged at the crossings).
  The whole run at bf76b4e took 1144 s with 144 CPU-minutes, and the next, at c318281 with the same decks, 1209 s
  with 153: on the slower machine the 20 minutes are met in one run and missed by 9 s in the other. Not met with
  margin; the cuts not yet made are one pedestal trial less a mismatch sample (from the nominal step) and the
  shorter records above, at their cost in accuracy.
- **The tail: the model bench's runs one after another, the array behind the faults.** In the run at 20b13aa the
  channel's rows ended at 923 s and its faults took the last 213 s: the ratio_units fault rebuilds the array's
  extraction (34 s) and signoff extracts it again for the run (29 s), then the model bench runs at the five corners,
  each running its trim search and seven simulations one after another (about 150 s with few cores busy). The
  model bench now runs its simulations three at a time (the split's two beside the search; then the channel's
  pulse beside the shapers'), and every trim search runs its two end codes at once: the same decks, the same
  figures, the bench 53 s alone at tt. The mismatch bench's pedestal trim reads second the code that the design's
  step predicts rather than the end code (one operating point a sample fewer, every sample at tt; sample 26 now
  0.225 mV at code 7 where it was 0.233 mV at code 8), and its deck runs on KLU (15.3 against 20.5 CPU-minutes for
  the 30 samples; figures within 0.05 %). KLU is not used elsewhere: at tt (each bench run beside its twin on the
  default solver) it took 1.8 times the CPU time in the ready bench, a quarter more in the start-up bench and 10 %
  more in the stab bench, the same in the model bench, 2 to 10 % less in the trains, inl and ripple (the trains'
  decks stay as they are, since any change to them re-rolls the comparator-edge stops), and .noise stops with an
  error under it. The run
  at 4f47184 then took 1180 s: the channel's sign-off 1104 s, but at nice 10 the array's last samples waited behind
  the faults' twenty processes and its own faults ran after them, to 1180 s. At the channel's priority (20195fa)
  the array was done at 599 s but the run took 1235 s with 148 CPU-minutes: the array's sign-off alone takes 1513
  CPU-seconds (281 s on the idle machine), 150 samples of 9 s, which now fell within the channel's rows. From zero,
  Newton took 243 iterations for the array's operating point (4 of the 9 s, nearly all in the devices' loads); from a
  nodeset on the gate at VDD - 0.34 V it takes 9, with ratios within 1e-5 at every corner. The run at 292c50c took
  1146 s with 138 CPU-minutes (rows to 985 s, faults 161 s, the array done at 432 s) on the slower machine, and
  the next, at e49fbee (documents only), 1092 s with 130, and at 1b376b0 1051 s with 121, at 93ac6b9 1023 s with 123.

## Pedestal trim
- **Narrow bit devices carried too little.** The first PED bits were one, two and four cells of the sink unit's
  length at an eighth of its width (1.25/10 um). At the unit's 2.7 uA density, in moderate inversion, the
  narrow-width threshold shift left a cell at 63 % of an eighth of a unit: the MSB moved OUT_HI by 3.83 mV against
  2.4 mV for eight of its steps, and the step from code 7 to 8 was 5.8 steps (ped_transfer at tt, schematic).
  Equal widths at longer lengths followed.
- **Long bit devices carried too much.** At the unit's 10 um width, L = 20, 40 and 80 um carried 116, 131 and 147 %
  of a half, a quarter and an eighth of a unit, most likely because the pockets at each end take a smaller share of
  a longer channel. From code 7 to 8 OUT_HI rose by 0.35 mV where it should fall by a step: a DNL of 1.7 steps, not
  monotonic (ped_transfer at tt). Each bit is now a stack of 2, 4 or 8 of the sink's own units in series, which
  keeps the unit's ends and edges in the same share: INL and DNL 0.009 of a step.

## Model
- **Gain from the shaper fixture read 2.6 % low.** The first model took each shaper's peak per charge from its
  fixture, which draws an ideal SiPM-shaped current from the array's diode side, and the charge from the split's DC
  sweep: 6.198 mV/pC at 38.4 pC against 6.364 on the channel (tt, model bench). In the channel the SiPM's 100 pF
  and the regulated buffer's input delay the current and then raise its peak (0.118 mA at 80 ns against 0.107 mA
  with the current put straight into IN, transient of the split with the SiPM), and the shaper's peak follows. A
  shape factor from the split's AC transfer at idle overshot (+1.2 %), and at any DC bias from idle to 12 mA it
  stayed at 1.037 to 1.043, where the pulse gives 1.026: the input's large-signal response is not its small-signal
  one. The model now takes the shape from a transient of the split with the SiPM, run through the shaper's AC
  transfer; the shaper's transfer alone predicts its fixture's pulses within 0.1 % at tt. The error is 0.12 % at tt.
- **DC sweeps with the pulses in the deck.** The split's DC sweep with the SiPM pulses in the same deck gave a
  current gain of 0.83: ngspice sets the pulses' time to the swept current during a DC sweep, so the pulses fired.
  The DC sweeps and AC runs now go in decks without pulses.

## Spectrum stream
- **A noise-free reader widened the photopeak's fit.** The SiPM's charge comes in quanta of one cell (0.40 pC), and
  bins of 3.75 pC held now 9, now 10 of them: a comb on the ideal spectrum, which 0.25 pC of added noise smoothed.
  The fits (window +- 1.5 sigma) then gave an electronics' share of 0.55 to 0.78 % for 0.105 % over eight seeds.
  Each bin now holds nine whole quanta, centred.
- **A window of +- 1.5 sigma scattered.** Fitted on the top of the photopeak alone, with the bins mended, the
  quadrature difference for 1 pC of noise (0.42 % expected) ran 0.16 to 0.64 % on seven of eight seeds and was
  not resolved on the eighth. A window of +- 3 sigma, where nothing else of the stream lies, gives 0.38 to 0.50 %; the
  event-by-event figure is printed beside it for shares below that.
