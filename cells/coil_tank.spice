.subckt coil_tank a b ct

* WINDINGS
.model coil_tank_metal r (tc1=1.27e-3 tnom=25)
L_a a wa 0.625n  $ half winding, 2 x 0.625 nH x (1 + k) = 2.0 nH across a and b
L_b wb b 0.625n  $ half winding
K_ab L_a L_b 0.6  $ coupling of the two halves of a symmetric centre-tapped coil
R_a wa ct 1.66 coil_tank_metal  $ half of 3.32 Ohm, Q = 11 at the terminals at 3.15 GHz and 25 C
R_b ct wb 1.66 coil_tank_metal  $ half of 3.32 Ohm

* SHUNT AND SUBSTRATE
* Taken for two turns of 10 um top metal about 200 um across. The substrate is the global ground
* (node 0) because the port list has no vss.
C_ab a b 10f  $ interwinding capacitance
C_ox_a a sub_a 40f  $ half of the coil's 80 fF of top metal over field oxide
C_ox_b b sub_b 40f  $ as C_ox_a
R_sub_a sub_a 0 500  $ substrate spreading resistance under one half
R_sub_b sub_b 0 500  $ as R_sub_a
C_sub_a sub_a 0 10f  $ substrate capacitance under one half
C_sub_b sub_b 0 10f  $ as C_sub_a

.ends coil_tank
