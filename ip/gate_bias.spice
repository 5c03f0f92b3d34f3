.subckt gate_bias IBIAS EN BOOST VB VDD VSS

* ENABLE INVERTERS
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBOP BOOSTB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMBON BOOSTB BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* INPUT DIODE
* Stays connected in power-down so the IBIAS pin sits at one Vgs. The IF amplifier tail copies this unit.
XMIN IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* NMOS MIRROR
XMCOPY COPY IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1       ; 1:1, 10 uA
XMCUT PGATE EN COPY VSS sg13_lv_nmos w=2u l=0.13u ng=1         ; EN cut

* PMOS MIRROR
XMPDIO PGATE PGATE VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1       ; 10 uA unit
XMPOFF PGATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         ; holds the mirror off in power-down
XMPREP VB PGATE VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2          ; 20 uA into the replica

* SWITCH REPLICA
* Exact copy of one quad switch at 2 uA per um of width, the constant-current threshold (0.1 uA times W/L)
XMREP VB VB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMPD VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1             ; VB at VSS in power-down for a known wake-up start

* DECAP
XCVB VB VSS cap_cmim w=36u l=36u                               ; 1.9 pF against LO kickback

* BOOST LEG
* Adds 40 uA into VB together with two more replicas at the same density, so VB heads for its final value
* during BOOST. The replica source is cut straight from BOOST and the current one inverter later, which
* keeps the step at BOOST fall below 5 mV.
XMBPM BDRAIN PGATE VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4      ; 4 units, 40 uA
XMBSW VB BOOSTB BDRAIN VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMBREP VB VB BREP VSS sg13_lv_nmos w=20u l=0.13u ng=8          ; two switch replicas
XMBCUT BREP BOOST VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4

.ends gate_bias
