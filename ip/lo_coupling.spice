.subckt lo_coupling OP ON GP GN VB FAST VSS

* COUPLING CAPACITORS
* Bottom plate (MINUS) on the driven side, where its parasitic costs no swing.
Xccp GP OP cap_cmim w=13.4u l=13.4u            ; 270 fF, 0.85 of OP reaches the gate node
Xccn GN ON cap_cmim w=13.4u l=13.4u

* GATE BIAS RESISTORS
Xrbp GP VB VSS rppd w=0.5u l=21u                ; 10.9 kohm, R_b*C 3.9 ns at tt, x1.21 at wcs
Xrbn GN VB VSS rppd w=0.5u l=21u

* FAST-CHARGE SWITCHES
Xfastp GP FAST VB VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xfastn GN FAST VB VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends lo_coupling
