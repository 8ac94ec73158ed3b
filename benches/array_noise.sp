Rivaq array noise: the unit array's output current noise against 2qI, and its mirror's transfer

* The array alone, as the array bench holds it (benches/array.sp): the diode side fed by an ideal
* I_Q with an AC unit for the transfer, both outputs held at their operating voltage. A current
* source feeding the diode side adds no noise, so the high output's noise is the array's own: the
* diode side's units mirrored, and the high side's units directly. Each side's 50 units carry I_Q,
* so a weak-inversion estimate is 2qI_Q a side. No row uses this bench (make array-noise).
.param iq = 136.4u
.param output_drop = 0.349

vsupply vdd 0 {vdd}
iinput d_in 0 dc {iq} ac 1
vhigh d_hi hold 0
vhold hold 0 {vdd - output_drop}
vlow d_lo 0 {vdd - output_drop}
* the high output's current as a voltage (1 V/A) for .noise, which takes a node
hsense sense 0 vhigh 1
xarray d_in d_hi d_lo d_in vdd unit_array
.nodeset v(d_in)={vdd - 0.34}

.control
set num_threads=1
op
let iq_a = i(vhigh)
let shot_a2_per_hz = 2 * 1.602177e-19 * iq_a
let iq_ua = iq_a * 1e6
echo "iq_high_ua = $&iq_ua"
* kept as a string: each analysis' vectors live in its own plot
set shot = "$&shot_a2_per_hz"
* the mirror's transfer from the diode side to the high output
ac dec 10 1k 100meg
let mirror = mag(i(vhigh))
* points 30, 35 and 40 of the sweep: 1, 3.16 and 10 MHz
let mirror_1mhz = mirror[30]
let mirror_3mhz = mirror[35]
let mirror_10mhz = mirror[40]
echo "mirror_1mhz = $&mirror_1mhz"
echo "mirror_3mhz = $&mirror_3mhz"
echo "mirror_10mhz = $&mirror_10mhz"
* per-device and per-source output spectra (pts_per_summary 1), in A/sqrt(Hz) at the high output
noise v(sense) iinput dec 10 1k 100meg 1
setplot noise1
let out2 = onoise_spectrum^2 / $shot
let hi2 = onoise_n.xarray.xunit_d_hi_1.nsg13_lv_pmos^2 / ($shot / 50)
let hi_idid2 = onoise_n.xarray.xunit_d_hi_1.nsg13_lv_pmos_idid^2 / ($shot / 50)
let hi_igig2 = onoise_n.xarray.xunit_d_hi_1.nsg13_lv_pmos_igig^2 / ($shot / 50)
let in2 = onoise_n.xarray.xunit_d_in_1.nsg13_lv_pmos^2 / ($shot / 50)
* every figure below in units of 2qI: the whole output over 2qI_Q, one unit over 2q(I_Q / 50);
* points 10, 30 and 40 of the sweep: 10 kHz, 1 MHz and 10 MHz
let at_10k = out2[10]
let at_1meg = out2[30]
let at_10meg = out2[40]
let high_unit_1meg = hi2[30]
let high_unit_idid_1meg = hi_idid2[30]
let high_unit_igig_1meg = hi_igig2[30]
let diode_unit_1meg = in2[30]
let diode_unit_10meg = in2[40]
echo "output_10khz_per_2qi = $&at_10k"
echo "output_1mhz_per_2qi = $&at_1meg"
echo "output_10mhz_per_2qi = $&at_10meg"
echo "high_unit_1mhz_per_2qi = $&high_unit_1meg"
echo "high_unit_idid_1mhz_per_2qi = $&high_unit_idid_1meg"
echo "high_unit_igig_1mhz_per_2qi = $&high_unit_igig_1meg"
echo "diode_unit_1mhz_per_2qi = $&diode_unit_1meg"
echo "diode_unit_10mhz_per_2qi = $&diode_unit_10meg"
.endc
.end
