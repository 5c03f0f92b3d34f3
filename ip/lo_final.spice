.subckt lo_final DP DN EN OP ON VDD VSS

* ENABLE INVERTER
Xenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* FINAL INVERTERS
* Sized to swing C_c in series with the ring gates rail to rail within half an
* LO period at ss_cold.
Xop_p OP DP HEAD VDD sg13_lv_pmos w=8u l=0.13u ng=4
Xop_n OP DP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xon_p ON DN HEAD VDD sg13_lv_pmos w=8u l=0.13u ng=4
Xon_n ON DN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* POWER-DOWN
* The header cuts the only supply path, so a floating DP or DN draws no current
* while the clamps hold OP and ON at VSS.
Xhead HEAD ENB VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
Xclp OP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xcln ON ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lo_final
