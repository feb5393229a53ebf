.subckt dco_model c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ phase vss
+ params: carrier=3.2e9 fbase=3.2e9 slope=-500e3 curve=0 kcoarse=-20e6 band=16 vdd=1.8

* FITTED TUNING
* f = fbase + slope x + curve x^2 + kcoarse (coarse code - band), x = fine lines high
bfine fine vss v = (
+ v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7) +
+ v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15) +
+ v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23) +
+ v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31) +
+ v(f32) + v(f33) + v(f34) + v(f35) + v(f36) + v(f37) + v(f38) + v(f39) +
+ v(f40) + v(f41) + v(f42) + v(f43) + v(f44) + v(f45) + v(f46) + v(f47) +
+ v(f48) + v(f49) + v(f50) + v(f51) + v(f52) + v(f53) + v(f54) + v(f55) +
+ v(f56) + v(f57) + v(f58) + v(f59) + v(f60) + v(f61) + v(f62) + v(f63)) / {vdd}
bcoarse coarse vss v = (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)) / {vdd}

* PHASE
* The node holds the phase ahead of the carrier in DCO cycles. The 1 nF and the
* 1e-9 scale keep its currents near a milliampere for the solver.
bphase vss phase i = 1e-9 * ({fbase} + {slope} * v(fine) + {curve} * v(fine) * v(fine) + {kcoarse} * (v(coarse) - {band}) - {carrier})
cphase phase vss 1n
.ends dco_model
