Rivaq mismatch: range ratio, pedestal and comparator offset before trim; pedestal after trim
.include benches/sipm.spice
.include benches/rivaq_bench.spice
.include circuits/range_split.spice
.include circuits/rivaq_channel.spice

vsupply supply 0 {vdd}
vpz3 pz3 0 {vdd}
vpz2 pz2 0 0
vpz1 pz1 0 0
vpz0 pz0 0 0
xbench supply vth pz3 pz2 pz1 pz0 det out_hi out_lo trig rivaq_bench

* idle until 0.5 us (the run starts from its operating point), VTH falls 35 mV/us through the
* baseline, one 64 pC pulse at 5.5 us
* The ramp spans the baseline at every corner (0.23 V at ss_cold to 0.27 V at ff_hot). The
* comparator's delay shifts every sample's trip by about the same, which the sigma row does not see.
vvth vth 0 pwl(0 0.32 0.5u 0.32 4.5u 0.18)
xpulse det 0 sipm_pulse q=64p t0=5.5u

* KLU, the other sparse solver of ngspice: the 30 samples at tt took a quarter less time (15.3
* against 20.5 CPU-minutes, signoff sim at 4f47184), figures within 0.05 % of the default solver's
* (ped_trimmed 0.22497 against 0.22509 mV). Not in the [spice] options: it slowed the ready and
* startup benches by a quarter or more, and .noise does not run with it.
.options klu

.save v(out_hi) v(out_lo) v(trig) v(vth) v(supply)

.control
set num_threads=1
tran 1n 6.7u 0 5n
meas tran supply avg v(supply) from=0.1u to=0.5u
let half_supply = supply / 2
meas tran idle_high avg v(out_hi) from=0.1u to=0.48u
meas tran vth_trip find v(vth) when v(trig)=$&half_supply rise=1
meas tran base_high avg v(out_hi) from=5.2u to=5.48u
meas tran top_high max v(out_hi) from=5.5u to=6.7u
meas tran base_low avg v(out_lo) from=5.2u to=5.48u
meas tran top_low max v(out_lo) from=5.5u to=6.7u

* signed deviations: the rows take their standard deviation
let ratio = (top_high - base_high) / (top_low - base_low)
let gain_v_per_pc = (top_high - base_high) / 64
let pedestal_mv = (idle_high - 0.25) * 1e3
let offset_pc = (0.25 - vth_trip) / gain_v_per_pc
echo "ratio = $&ratio"
echo "pedestal_mv = $&pedestal_mv"
echo "offset_pc = $&offset_pc"

* PEDESTAL TRIM
* The transient ran at PED code 8 (1000, no shift): the rows above are before trim. Each code up
* takes one more step of current out of the high shaper's input and lowers OUT_HI's idle by a
* step. Trial 1 is code 8, the transient's own operating point (its first point). Trial 2 is the
* code that the design's step predicts (0.48 mV a code, the step of benches/ped_transfer.sp at tt),
* or code 8's neighbour on the side the residual asks for where that is code 8 itself. Trials 1
* and 2 give the sample's own step, taken as linear; where the code that its line predicts is not
* yet read, trial 3 reads it, and where that is still over half a step from zero, trial 4 reads
* its neighbour across zero. The least residual read is kept (the first of equals).
* alter keeps the sample's devices; each operating point's vectors live only until the next, so
* figures carried from one to the next are kept as strings.
* Gmin stepping first, as everywhere: source stepping alone took 0.4 to 0.9 s an operating point
* against 5 to 11 s, but failed at points of the stab bench after small changes to the circuit.
let ped_mv = (v(out_hi)[0] - 0.25) * 1e3
echo "ped trial 1: code 8, OUT_HI idle - 0.25 V = $&ped_mv mV"
set ped_step_guess = 0.48
echo "ped_step_guess_mv = $ped_step_guess"
set ped_at_8 = "$&ped_mv"
set ped_chosen = 8
set ped_residual = "$&ped_mv"
let ped_guess = 8 + floor(ped_mv / $ped_step_guess + 0.5)
if ped_guess < 0
  let ped_guess = 0
end
if ped_guess > 15
  let ped_guess = 15
end
if ped_guess = 8
  let ped_guess = 7
  if ped_mv > 0
    let ped_guess = 9
  end
end
set ped_code = "$&ped_guess"
set ped_code_2 = $ped_code
set ped_trial = 2
while $ped_trial < 5
  let ped_bit3 = floor($ped_code / 8)
  let ped_bit2 = floor($ped_code / 4) - 2 * floor($ped_code / 8)
  let ped_bit1 = floor($ped_code / 2) - 2 * floor($ped_code / 4)
  let ped_bit0 = $ped_code - 2 * floor($ped_code / 2)
  alter @e.xbench.eped3[gain] = $&ped_bit3
  alter @e.xbench.eped2[gain] = $&ped_bit2
  alter @e.xbench.eped1[gain] = $&ped_bit1
  alter @e.xbench.eped0[gain] = $&ped_bit0
  op
  let ped_mv = (v(out_hi) - 0.25) * 1e3
  echo "ped trial $ped_trial: code $ped_code, OUT_HI idle - 0.25 V = $&ped_mv mV"
  if abs(ped_mv) < abs($ped_residual)
    set ped_chosen = $ped_code
    set ped_residual = "$&ped_mv"
  end
  let ped_next = 5
  if $ped_trial = 3
    if abs(ped_mv) > $ped_step / 2
      let ped_neighbour = $ped_code + 1
      if ped_mv < 0
        let ped_neighbour = $ped_code - 1
      end
      if ped_neighbour >= 0
        if ped_neighbour <= 15
          if ped_neighbour <> 8
            if ped_neighbour <> $ped_code_2
              let ped_next = 4
              set ped_code = "$&ped_neighbour"
            end
          end
        end
      end
    end
  end
  if $ped_trial = 2
    let ped_step_mv = ($ped_at_8 - ped_mv) / ($ped_code - 8)
    set ped_step = "$&ped_step_mv"
    echo "ped_step_mv = $&ped_step_mv"
    let ped_line = 8 + floor($ped_at_8 / ped_step_mv + 0.5)
    if ped_line < 0
      let ped_line = 0
    end
    if ped_line > 15
      let ped_line = 15
    end
    if ped_line <> 8
      if ped_line <> $ped_code
        let ped_next = 3
        set ped_code = "$&ped_line"
      end
    end
    * A step of the wrong sign or none: no code is chosen and the row's figure stays missing.
    if ped_step_mv <= 0
      echo "pedestal trim: no step between code 8 and code $ped_code_2"
      let ped_next = 6
    end
  end
  set ped_trial = "$&ped_next"
end
if $ped_trial = 5
  let ped_trimmed_mv = abs($ped_residual)
  echo "ped_code = $ped_chosen"
  echo "ped_trimmed_mv = $&ped_trimmed_mv"
end
.endc
.end
