Rivaq stability: Tian's method at every amplifier loop, at idle and with 12 mA drawn from IN
.include benches/sipm.spice
.include benches/rivaq_bench.spice
.include circuits/range_split.spice
.include circuits/rivaq_channel.spice

vsupply supply 0 {vdd}
vvth vth 0 0.253
vpz3 pz3 0 {vdd}
vpz2 pz2 0 0
vpz1 pz1 0 0
vpz0 pz0 0 0
xbench supply vth pz3 pz2 pz1 pz0 det out_hi out_lo trig rivaq_bench

* DC current drawn from the detector: 0 at idle, 12 mA for the full-scale point
idetector det 0 dc 0

* Each loop: 1 V in its series probe, then 1 A into its shunt probe; vx is the node the
* loop's amplifier drives, vy the other side, through the current from x to y.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IDLE
* input_idle
alter @v.xbench.xchannel.xbuffer.vlp_input[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xbuffer.amp))
let vx_im = imag(v(xbench.xchannel.xbuffer.amp))
let vy_re = real(v(xbench.xchannel.xbuffer.gate))
let vy_im = imag(v(xbench.xchannel.xbuffer.gate))
wrdata stab_input_idle_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xbuffer.vlp_input[acmag] = 0
alter @i.xbench.xchannel.xbuffer.ilp_input[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xbuffer.vlp_input))
let through_im = -imag(i(v.xbench.xchannel.xbuffer.vlp_input))
wrdata stab_input_idle_current.txt through_re through_im
alter @i.xbench.xchannel.xbuffer.ilp_input[acmag] = 0
* stage1_high
alter @v.xbench.xchannel.xshaper_high.vlp_stage1[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xshaper_high.v1x))
let vx_im = imag(v(xbench.xchannel.xshaper_high.v1x))
let vy_re = real(v(xbench.xchannel.xshaper_high.v1))
let vy_im = imag(v(xbench.xchannel.xshaper_high.v1))
wrdata stab_stage1_high_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xshaper_high.vlp_stage1[acmag] = 0
alter @i.xbench.xchannel.xshaper_high.ilp_stage1[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xshaper_high.vlp_stage1))
let through_im = -imag(i(v.xbench.xchannel.xshaper_high.vlp_stage1))
wrdata stab_stage1_high_current.txt through_re through_im
alter @i.xbench.xchannel.xshaper_high.ilp_stage1[acmag] = 0
* stage2_high
alter @v.xbench.xchannel.xshaper_high.vlp_stage2[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xshaper_high.outx))
let vx_im = imag(v(xbench.xchannel.xshaper_high.outx))
let vy_re = real(v(xbench.xchannel.xshaper_high.os))
let vy_im = imag(v(xbench.xchannel.xshaper_high.os))
wrdata stab_stage2_high_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xshaper_high.vlp_stage2[acmag] = 0
alter @i.xbench.xchannel.xshaper_high.ilp_stage2[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xshaper_high.vlp_stage2))
let through_im = -imag(i(v.xbench.xchannel.xshaper_high.vlp_stage2))
wrdata stab_stage2_high_current.txt through_re through_im
alter @i.xbench.xchannel.xshaper_high.ilp_stage2[acmag] = 0
* stage1_low
alter @v.xbench.xchannel.xshaper_low.vlp_stage1[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xshaper_low.v1x))
let vx_im = imag(v(xbench.xchannel.xshaper_low.v1x))
let vy_re = real(v(xbench.xchannel.xshaper_low.v1))
let vy_im = imag(v(xbench.xchannel.xshaper_low.v1))
wrdata stab_stage1_low_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xshaper_low.vlp_stage1[acmag] = 0
alter @i.xbench.xchannel.xshaper_low.ilp_stage1[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xshaper_low.vlp_stage1))
let through_im = -imag(i(v.xbench.xchannel.xshaper_low.vlp_stage1))
wrdata stab_stage1_low_current.txt through_re through_im
alter @i.xbench.xchannel.xshaper_low.ilp_stage1[acmag] = 0
* stage2_low
alter @v.xbench.xchannel.xshaper_low.vlp_stage2[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xshaper_low.outx))
let vx_im = imag(v(xbench.xchannel.xshaper_low.outx))
let vy_re = real(v(xbench.xchannel.xshaper_low.os))
let vy_im = imag(v(xbench.xchannel.xshaper_low.os))
wrdata stab_stage2_low_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xshaper_low.vlp_stage2[acmag] = 0
alter @i.xbench.xchannel.xshaper_low.ilp_stage2[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xshaper_low.vlp_stage2))
let through_im = -imag(i(v.xbench.xchannel.xshaper_low.vlp_stage2))
wrdata stab_stage2_low_current.txt through_re through_im
alter @i.xbench.xchannel.xshaper_low.ilp_stage2[acmag] = 0

* 12 MA DRAWN FROM IN
* The high shaper's clamp takes the excess: its loop is live only here, and its first
* stage sits saturated behind it, so that stage's loop is judged at idle only.
alter @idetector[dc] = 12m
* input_12ma
alter @v.xbench.xchannel.xbuffer.vlp_input[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xbuffer.amp))
let vx_im = imag(v(xbench.xchannel.xbuffer.amp))
let vy_re = real(v(xbench.xchannel.xbuffer.gate))
let vy_im = imag(v(xbench.xchannel.xbuffer.gate))
wrdata stab_input_12ma_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xbuffer.vlp_input[acmag] = 0
alter @i.xbench.xchannel.xbuffer.ilp_input[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xbuffer.vlp_input))
let through_im = -imag(i(v.xbench.xchannel.xbuffer.vlp_input))
wrdata stab_input_12ma_current.txt through_re through_im
alter @i.xbench.xchannel.xbuffer.ilp_input[acmag] = 0
* clamp_high_12ma
alter @v.xbench.xchannel.xshaper_high.vlp_clamp[acmag] = 1
ac dec 20 1k 3g
let vx_re = real(v(xbench.xchannel.xshaper_high.ca))
let vx_im = imag(v(xbench.xchannel.xshaper_high.ca))
let vy_re = real(v(xbench.xchannel.xshaper_high.g))
let vy_im = imag(v(xbench.xchannel.xshaper_high.g))
wrdata stab_clamp_high_12ma_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xbench.xchannel.xshaper_high.vlp_clamp[acmag] = 0
alter @i.xbench.xchannel.xshaper_high.ilp_clamp[acmag] = 1
ac dec 20 1k 3g
let through_re = -real(i(v.xbench.xchannel.xshaper_high.vlp_clamp))
let through_im = -imag(i(v.xbench.xchannel.xshaper_high.vlp_clamp))
wrdata stab_clamp_high_12ma_current.txt through_re through_im
alter @i.xbench.xchannel.xshaper_high.ilp_clamp[acmag] = 0
.endc
.end
