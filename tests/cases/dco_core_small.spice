.subckt dco_core outp outn src vbias c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50
+ f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 vdda vss

* PAIR
Xpair_p outp outn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ test device
Xsw0 xp0 c0 xn0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ test device
Xcp0 outp xp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ test device
Xfsw0 fp0 f0 fn0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ test device
Xr0 xp0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=10  $ test device

.ends dco_core
