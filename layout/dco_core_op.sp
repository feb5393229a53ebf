* DCO core tank capacitance with every bank off
Vdda vdda 0 {vdd}
Vss vss 0 0
Voutp outp 0 dc {vdd} ac 0.5
Voutn outn 0 dc {vdd} ac 0.5 180
Rrid src rid 5.43 $ coil_rid at DC and 25 C
Vrid rid 0 0
Iref vdda vbias 80u $ ib_dco at trim code 0
X1 outp outn src vbias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vss dco_core
.control
set num_threads=1
op
let itail_ma = i(vrid) * 1000
print itail_ma
ac lin 1 3.2g 3.2g
let cdiff_pf = imag(i(voutn) - i(voutp)) / 2 / (2 * pi * 3.2e9) * 1e12
print cdiff_pf
.endc
.end
