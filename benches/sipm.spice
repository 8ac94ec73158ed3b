* SiPM bench model: 100 pF detector through 1 nH of bond wire to a 1 pF pad.
* The detector current is drawn out of IN, as with the cathode on IN.

.subckt sipm IN DET BIAS
cpad IN 0 1p
lbond IN DET 1n
cdet DET BIAS 100p
rleak DET BIAS 1e9
.ends sipm

* One scintillation pulse of charge q starting at t0: linear rise over 40 ns,
* then a decay tau of 300 ns, so q = I0 * (tau + 40n/2). Connect between DET and BIAS.
.subckt sipm_pulse DET BIAS q=1p t0=1u tau=300n
bpulse DET BIAS i = {q/(tau+20n)} * ( time < {t0} ? 0 : ( time < {t0+40n} ? (time-{t0})/40n : exp(-(time-{t0}-40n)/tau) ) )
.ends sipm_pulse
