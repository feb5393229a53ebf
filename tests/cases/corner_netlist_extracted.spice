* two cells as a corner's netlist holds them, dco_core extracted with one device a finger
.subckt coil_rid a b
L_s a w 2n
R_s w b 8
.ends coil_rid

.subckt dco_core outp outn src vbias c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50
+ f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 vdda vss
X0 outp outn tail vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X1 tail outn outp vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X2 tail outp outn vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X3 tail_src vtg tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.3 as=0.4 ps=3.3 w=3 l=0.3
X4 tail vtg tail_src vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.3 as=0.4 ps=3.3 w=3 l=0.3
X5 tail_src src vss sky130_fd_pr__res_high_po_5p73 l=5.77
X7 sky130_fd_pr__res_high_po_0p35_AB12CD_0/a_38_399# vtg vss sky130_fd_pr__res_high_po_0p35 l=400
X6 tail vbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.3 as=0.4 ps=3.3 w=3 l=0.3
Cw0 outp vss 4e-14
Cw1 tail src 2e-15
.ends dco_core
