Rivaq power: quiescent supply current of the whole channel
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

.save i(vsupply) v(supply)

.control
set num_threads=1
tran 10n 5u
meas tran supply_current avg i(vsupply) from=2u to=5u
meas tran supply_voltage avg v(supply) from=2u to=5u
let pq_mw = -supply_current * supply_voltage * 1e3
let iq_ma = -supply_current * 1e3
echo "iq_ma = $&iq_ma"
echo "pq_mw = $&pq_mw"
.endc
.end
