Rivaq start-up: bias block with its loads after a 1 us and a 100 us supply ramp
* Loads are copies of what each pin drives in the channel; ammeters read every bias current.

.param ramp=1u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
lsupply supply vdd 1n

xbias iba ibs ibsh_hi ibsh_lo ibc iqref vref_in vbl vclip vcm2 vcm vdd 0 beta_bias

* SUNK CURRENTS INTO PMOS DIODES
vmeter_iba load_iba iba 0
xload_iba load_iba load_iba vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
vmeter_ibs load_ibs ibs 0
xload_ibs load_ibs load_ibs vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
vmeter_ibsh_hi load_ibsh_hi ibsh_hi 0
xload_ibsh_hi load_ibsh_hi load_ibsh_hi vdd vdd sg13_lv_pmos w=10u l=1u ng=1
vmeter_ibsh_lo load_ibsh_lo ibsh_lo 0
xload_ibsh_lo load_ibsh_lo load_ibsh_lo vdd vdd sg13_lv_pmos w=10u l=1u ng=1
vmeter_ibc load_ibc ibc 0
xload_ibc load_ibc load_ibc vdd vdd sg13_lv_pmos w=4u l=2u ng=5

* SOURCED CURRENT INTO THE SINK REFERENCE, FILTERED ONTO 101 SINK GATES
vmeter_iqref iqref load_iqref 0
xload_iqref load_iqref load_iqref 0 0 sg13_lv_nmos w=30u l=12u ng=5
rline load_iqref nsink 5.2k
cline nsink 0 9.7p

* GATE LOADS ON THE REFERENCE VOLTAGES
cload_vref_in vref_in 0 2p
cload_vbl vbl 0 1p
cload_vclip vclip 0 1p
cload_vcm2 vcm2 0 2p
cload_vcm vcm 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 31u 0 20n
wrdata startup_ramp_1us.txt i(vmeter_iba) i(vmeter_ibs) i(vmeter_ibsh_hi) i(vmeter_ibsh_lo) i(vmeter_ibc) i(vmeter_iqref)
wrdata voltages_ramp_1us.txt v(vref_in) v(vbl) v(vclip) v(vcm2) v(vcm) v(nsink)
alterparam ramp=100u
reset
tran 5n 130u 0 50n
wrdata startup_ramp_100us.txt i(vmeter_iba) i(vmeter_ibs) i(vmeter_ibsh_hi) i(vmeter_ibsh_lo) i(vmeter_ibc) i(vmeter_iqref)
wrdata voltages_ramp_100us.txt v(vref_in) v(vbl) v(vclip) v(vcm2) v(vcm) v(nsink)
.endc
.end
