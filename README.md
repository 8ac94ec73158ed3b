# Rivaq

Rivaq is a two-range charge channel for a silicon photomultiplier (SiPM) reading BGO scintillators in industrial
gamma spectrometry. It is built in IHP SG13G2 from sg13_lv MOS, rsil, rppd and cap_cmim only, runs from one supply of
1.08 to 1.32 V and works from -40 to 85 C.

The SiPM current is taken by a regulated common-gate buffer that holds the input at 0.20 V. A PMOS unit array (50
diode units, 50 high-range units, 1 low-range unit on one gate) mirrors it 1:1 into the high range (1.28 to 76.8 pC)
and 1:50 into the low range (64 pC to 3.84 nC). Each range has a CR-RC2 shaper with 120 ns peaking and a pole-zero
that cancels the BGO's 300 ns decay, so 76.8 pC and 3.84 nC both give 0.48 V above a 0.25 V baseline. A hysteresis
comparator on the high range gives the trigger, and a beta-multiplier bias with start-up feeds every block.

```
 SiPM 100p    +-------------+        +----------------------------+ high +--------+ OUT_HI +-------+
 --||-- IN ---| rcg_buffer  |------->| range_split                |----->| shaper |---+--->| hyst_ |--> TRIG
              | NMOS CG +   |        |  unit_array (PMOS)          |      +--------+   |    | comp  |<-- VTH
              | reg. amp    |        |  50 in : 50 high : 1 low    | low  +--------+   |    +-------+
              +-------------+        |  cascodes, idle sinks       |----->| shaper |--------> OUT_LO
                     ^               +----------------------------+      +--------+    PZ3..PZ0 to both
              +------+------------------------------------------------------------------+
              | beta_bias: beta multiplier + start-up -> bias currents, VREF_IN, VBL, VCM |
              +--------------------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Using it

Two commands do all set-up on a fresh machine of this project's kind (Debian with ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command installed):

| command | what it does |
|---|---|
| `make train` | the main job: the 16-pulse train at 500 kHz over both ranges at the typical corner, with the pole-zero trim search, and a plot of OUT_HI, OUT_LO and TRIG in `doc/train_tt.png` |
| `make test` | what CI runs: the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then the open items in `signoff/pending` |

`signoff` is a tool this project needs and does not contain. It runs the benches at every corner and holds each
figure to the specification's limits in `signoff/rivaq.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: `rcg_buffer`, `unit_array`, `range_split`, `shaper`, `hyst_comparator`, `beta_bias`, and the top `rivaq_channel` |
| benches/ | the SiPM model, the channel's bench fixture and one ngspice deck a bench |
| rivaq/ | the measurements in Python: pulse heights, linearity, the trim search and train, loop gain by Tian's method, start-up settling |
| tests/ | tests of the measurements; `tests/cases/` holds the inputs we wrote, `tests/faults/` the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review, design failures |
