Pulses in a deck, out of time order
.subckt sipm_pulse DET BIAS q=1p t0=1u
bpulse DET BIAS i = 0
.ends sipm_pulse
xpulse2 det 0 sipm_pulse q=76.8p t0=6u
* xpulse9 det 0 sipm_pulse q=1n t0=1u
xpulse1 det 0 sipm_pulse q=1.28p t0=2u
xpulse3 det 0 sipm_pulse q=3.84n t0=10u
