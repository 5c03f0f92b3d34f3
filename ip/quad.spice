.subckt quad RFP RFN XP XN GP GN VSS

* SWITCHES
* w=10u l=0.13u ng=4 set by the gate load that lo_final can drive at 2.37 GHz
XMPP RFP GP XP VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMNN RFN GP XN VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMPN RFP GN XN VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMNP RFN GN XP VSS sg13_lv_nmos w=10u l=0.13u ng=4

* CHANNEL HOLD
* About 5 kohm per side, so the RF pins can be AC-coupled and the 50 ohm source loses under 0.1 dB
XRP RFP VSS VSS rppd w=0.5u l=9.5u
XRN RFN VSS VSS rppd w=0.5u l=9.5u

.ends quad
