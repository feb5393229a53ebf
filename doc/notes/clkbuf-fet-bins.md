# Transistor sizes that fail the model check

Some legal sizes make ngspice stop with "Fatal: Vsat (or u0, Pclm) is not positive" during the BSIM4 parameter check, because the binned parameters extrapolate badly. The failure depends on the corner. In our cells we met it with:

- pfet w=4 l=2 nf=2 and w=4 l=4 nf=2 at tt
- pfet w=0.42 l=20 at ss and at ss -40 C
- nfet w=6 l=0.15 with nf=2 or nf=3 at tt and ff (w=6 nf=1, w=4 nf=2 and w=8 nf=4 pass)

The fix is to pick a neighbouring size. Before a cell is handed on, every distinct size in it should be run through an operating point at tt, ss, ff and both crossings (ss at -40 C, ff at 105 C), because a size that passes at tt can still fail at another corner.
