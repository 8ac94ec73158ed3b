.subckt rcg_buffer IN OUT VREF_IN IBN IBA VDD VSS

* INPUT DEVICE
xcg OUT gate IN VSS sg13_lv_nmos w=960u l=0.3u ng=48  ; gate at IN + 0.53 V for 12 mA, ss, -40 C

* IDLE SINK
* Fifty separate units, matched to the high idle sink in range_split.
* W/L of one keeps them saturated at 0.2 V and 85 C; 100 um2 each for matching and 1/f.
xsink01 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink02 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink03 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink04 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink05 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink06 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink07 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink08 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink09 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink10 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink11 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink12 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink13 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink14 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink15 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink16 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink17 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink18 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink19 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink20 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink21 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink22 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink23 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink24 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink25 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink26 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink27 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink28 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink29 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink30 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink31 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink32 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink33 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink34 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink35 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink36 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink37 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink38 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink39 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink40 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink41 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink42 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink43 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink44 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink45 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink46 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink47 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink48 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink49 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xsink50 IN IBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* BIAS
xpref IBA IBA VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1  ; 10 uA reference diode
xptail tail IBA VDD VDD sg13_lv_pmos w=360u l=0.5u ng=90  ; 0.9 mA, 90 x reference
xpbn nbias IBA VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10  ; 100 uA, so the fold sinks multiply its noise by 5, not 50
xnbn nbias nbias VSS VSS sg13_lv_nmos w=20u l=1u ng=5  ; fold sink replica, 1/5
xpbc cbias IBA VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
xnbc cbias cbias cdeg VSS sg13_lv_nmos w=4u l=0.3u ng=1  ; cascode replica, 1/5
xrbc cdeg VSS VSS rppd w=0.5u l=42u b=0  ; 22 kohm, fold nodes at 0.22 V

* INPUT PAIR
xpin1 fold1 VREF_IN tail tail sg13_lv_pmos w=1920u l=0.3u ng=96  ; weak inversion for e_n, own well on the tail
xpin2 fold2 IN tail tail sg13_lv_pmos w=1920u l=0.3u ng=96

* RIPPLE CANCELLATION
* The array gate follows VDD, so its capacitance to ground (mostly the input device's drain) draws
* ripple current through the diode units, which mirror it into the shaper. The same charge put into
* IN from VDD is then carried by the input device instead, and the array current stays put.
xcripple IN VDD cap_cmim w=36.5u l=36.5u  ; 2 pF, about the array gate's capacitance to ground

* REFERENCE DECOUPLING
* The pair's gate capacitance ties VREF_IN to the tail, which follows IN: without a stiff
* local cap the reference rides the ripple and the noise of its 100 kohm filter.
xcref VREF_IN VSS cap_cmim w=183u l=183u  ; 50 pF

* FOLDED CASCODE
xnf1 fold1 nbias VSS VSS sg13_lv_nmos w=100u l=1u ng=25  ; 0.5 mA, low gm/I for noise
xnf2 fold2 nbias VSS VSS sg13_lv_nmos w=100u l=1u ng=25
xnc1 mirror cbias fold1 VSS sg13_lv_nmos w=20u l=0.3u ng=4  ; 50 uA
xnc2 amp cbias fold2 VSS sg13_lv_nmos w=20u l=0.3u ng=4
xpl1 mirror mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xpl2 amp mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2

* COMPENSATION
* Series resistor adds a zero above the idle input pole (gm of the input device over 101 pF).
* Cc trades loop gain at 3 MHz against phase margin at idle; with the ripple cancelled at IN,
* 60 pF keeps 55 deg at ss_hot and 14 dB of gain margin at 12 mA.
xrz amp comp VSS rppd w=4u l=2.2u b=0  ; 143 ohm, zero at 19 MHz with Cc
xcc VSS comp VSS VSS sg13_lv_nmos w=525u l=10u ng=35  ; 60 pF gate cap, inverted since comp sits 0.2 V above a V_GS

* LOOP PROBE
vlp_input gate amp dc 0
ilp_input 0 amp dc 0

.ends rcg_buffer
