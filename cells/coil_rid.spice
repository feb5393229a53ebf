.subckt coil_rid a b

* WINDING
.model coil_rid_metal r (tc1=1.27e-3 tnom=25)
L_s a w 1.51n  $ resonates at 6.3 GHz with the 0.42 pF at the tail's source in the extracted core (its Cgs and Csb, c_deg's plate, wiring, and its own 20 fF)
R_s w b 5.43 coil_rid_metal  $ Q = 11 at the terminals at 6.3 GHz and 25 C, also the DC resistance that r_ref copies

* SHUNT AND SHIELD
* The spiral sits over a patterned ground shield, because at 6.3 GHz an open substrate would
* take its Q from 11 to about 7. The shield returns to the global ground (node 0). Terminal b
* sits on vss, so its own capacitance is shorted and left out.
C_ox_a a shield 20f  $ a single-ended spiral of about 200 um over the shield
R_shield shield 0 30  $ resistance of the shield fingers

.ends coil_rid
