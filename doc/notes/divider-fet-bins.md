# Divider transistor that failed the model check

When the wide devices of the divider were split into fingers, the pclk inverter's nfet became w=6 l=0.15 nf=2. At ff and -40 C ngspice stopped in the BSIM4 parameter check ("u0 at current temperature is not positive", "Pclm is not positive"), the same failure the clkbuf notes record for that size. Only devices of 8 um and more are now split (w=8 nf=2 and w=12 nf=3, both pfet), and the 6 um nfet stays in one finger.

An operating point of every distinct size alone, at tt, ss, ff, ss at -40 C and ff at 105 C, did not show the failure even for w=6 nf=2, so that check is not enough on its own. The bench runs at tt, ss and ff are what caught it.
