# Design failures

Each note gives what went wrong, why, and what we changed. They are in the order we met them.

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
- **Input loop at 12 mA nearly unstable.** A 310 ohm lead resistor left 2 to 7 dB of gain margin at 12 mA; 100 ohm
  gives at least 15 dB.
- **Cascode gate tied to a fixed voltage.** It left the cascode 46 mV out of saturation at idle at ss_hot, and the
  resistor's temperature drift moved it further. The gate now follows the array gate through an NMOS follower.

## Shaper
- **First stage dead at ff_cold.** Unequal finger widths in an NMOS mirror gave 217 uA of tail against 160 uA and
  starved the cascode branches. Every mirror now uses equal unit fingers.
- **Clamp on V1 latched.** A clamp driven from V1 pulled IIN low, which held V1 low. The clamp now compares IIN with
  VCM through a 1:3 pair that trips about 40 mV above VCM.
- **Clamp rang at 200 MHz.** Two integrators sat in its loop (the clamp gate and IIN). 410 ohm and 5.4 pF on the gate
  damp it.
- **Supply ripple at OUT.** The Miller capacitor sat on a node that follows VDD (0.68 mV at 3 MHz for 3 mV). An NMOS
  output stage and a stage-2 pair in its own well bring it to 7 to 21 uV.
- **Compression at full scale.** A 40 pF output capacitor slew-limited the 180 uA output stage (4.5 % low at
  76.8 pC). The output pole is now 1 kohm and 20 pF with 240 uA.
- **Range ratio read 40, then 58.** The high shaper's swing kicked the shared VCM2 and VCM lines through its input
  pairs and the low shaper read the kick. The bias taps now carry 10 to 20 pF; local isolation at each shaper is being
  added.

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

## Benches and measurements
- **Noise bench gave no data.** A `.save` of one node left `.noise` nothing to work with. The deck saves everything.
- **Pulse list read the subcircuit line.** The inl measurement took `.subckt sipm_pulse` for a pulse. It now reads
  instance lines only.
- **Trim search stopped on a warning.** A 'singular matrix' warning that gmin stepping recovered was taken as a failed
  run. Only errors and aborted analyses fail a run now.
- **Train stopped at 32 us.** The bench's bond wire and pad capacitance formed an undamped 5 GHz tank on the supply
  ('timestep too small'). The wire's resistance is now in series with its inductance and the pad capacitance is gone.
- **A dead bias looked settled.** A core that never starts reads flat at leakage level. The start-up measurement now
  counts a current that ends below 1 uA as not started for the whole record.
