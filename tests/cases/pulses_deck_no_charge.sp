A pulse without its charge
xpulse1 det 0 sipm_pulse t0=2u
