Rivaq array: mirror ratio of the unit array alone, from idle to the 64 pC peak

* OPERATING POINT
* Taken once from the channel at tt on the power bench's fixture, idle, averaged over 4 to 5 us of
* a settled transient (schematic):
* V(D_IN) 0.861 V, V(dhi) and V(dlo) 0.850 V on an on-chip VDD of 1.199 V, I_Q 136.4 uA
* in the input device. The outputs sit on the cascodes' sources, which follow the array gate,
* so they are held 0.349 V below VDD at every corner.
.param output_drop = 0.349

vsupply vdd 0 {vdd}
vhigh d_hi 0 {vdd - output_drop}
vlow d_lo 0 {vdd - output_drop}
iinput d_in 0 136.4u
xarray d_in d_hi d_lo d_in vdd unit_array
* A first guess for the gate, about 0.34 V below VDD at idle at every corner: from it Newton takes
* 9 iterations where from zero it took 243 (about 4 s of a 9 s run at tt, nearly all in the devices'
* loads). It is released once met, so the point is the circuit's own (ratios within 1e-5 of those
* without it, 8 samples at each corner).
.nodeset v(d_in)={vdd - 0.34}

.control
set num_threads=1
let idle = 136.4e-6
let peak = 336.4e-6
let step = peak - idle
dc iinput $&idle $&peak $&step
* Only a finished two-point sweep prints a ratio; anything else leaves the figure missing.
if length(v(d_in)) = 2
  let high_change = i(vhigh)[1] - i(vhigh)[0]
  let low_change = i(vlow)[1] - i(vlow)[0]
  let ratio = high_change / low_change
  let gate_idle = v(vdd)[0] - v(d_in)[0]
  let gate_peak = v(vdd)[1] - v(d_in)[1]
  echo "vsg_idle_v = $&gate_idle"
  echo "vsg_peak_v = $&gate_peak"
  echo "ratio = $&ratio"
else
  echo "the sweep stopped early; no ratio"
end
.endc
.end
