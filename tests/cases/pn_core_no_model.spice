.subckt dco_core outp outn src vbias vdda vss
Xpair_p outp outn tail vss nfet_unknown w=2 l=0.15
.ends dco_core
