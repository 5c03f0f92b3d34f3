.subckt lo_split IN GN FB OUT VBP ENB VDD VSS

* INPUT COUPLING
* The gates are coupled apart, so the stage current is the PMOS mirror's and not the trip current of
* an inverter, which is a few uA at ss_cold.
Xcn GN IN cap_cmim w=5u l=5u                     ; 40 fF against about 5 fF of gate
Xcp GP IN cap_cmim w=5u l=5u

* BIAS
Xrf OUT FB VSS rhigh w=0.5u l=20u                ; about 50 kohm, NMOS gate at its own Vgs
Xrb VBP GP VSS rhigh w=0.5u l=20u

* AMPLIFIER
Xn OUT GN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
Xp OUT GP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 5 PMOS bias units, 50 uA
Xpd OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lo_split


.subckt lo_follow IN OUT VBP ENB VDD VSS

* PMOS COUPLING
Xcp GP IN cap_cmim w=5u l=5u
Xrb VBP GP VSS rhigh w=0.5u l=20u

* AMPLIFIER
* The same devices at the same current as lo_split, so this stage trips exactly at the DC level that
* lo_split's output rests on, at every corner.
Xn OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
Xp OUT GP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* POWER-DOWN
* In power-down both devices are off, and a floating output would leave the output inverter half on.
Xpd OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lo_follow


.subckt lo_level IP IN QP QN CIP CIN CQP CQN NBIAS EN VDD VSS

* ENABLE INVERTER
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* MIRROR GATE
XSGN NBIAS EN NGATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSGP NBIAS ENB NGATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSGD NGATE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PMOS BIAS
XMREF VBP NGATE VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1   ; 10 uA
XPREF VBP VBP VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1  ; a fifth of a stage PMOS
XPUP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* FIRST STAGES
XRIP IP GIP GIP RIN VBP ENB VDD VSS lo_split
XRIN IN GIN GIN RIP VBP ENB VDD VSS lo_split
XRQP QP GQP GQP RQN VBP ENB VDD VSS lo_split
XRQN QN GQN GQN RQP VBP ENB VDD VSS lo_split

* SECOND STAGES
XSIP RIN SIP VBP ENB VDD VSS lo_follow
XSIN RIP SIN VBP ENB VDD VSS lo_follow
XSQP RQN SQP VBP ENB VDD VSS lo_follow
XSQN RQP SQN VBP ENB VDD VSS lo_follow

* ANTIPHASE LATCHES
* Weak against the stages, only to hold each pair's crossings together.
XHX HX ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XXIPP SIP SIN HX VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XXIPN SIP SIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XXINP SIN SIP HX VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XXINN SIN SIP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XXQPP SQP SQN HX VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XXQPN SQP SQN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XXQNP SQN SQP HX VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XXQNN SQN SQP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT INVERTERS
* Each drives one fall and one rise input of lo_pulse, about 150 fF with the wire. The PMOS at 4/3 of
* the NMOS width about balances their drive, so each phase is high for 49 % of the period at tt (44 %
* at ss_cold, 52 % at ff_hot, benches/iq/lo.sp); a wider PMOS that buys the pulses dead time leaves
* them too weak at ss_cold (doc/failures.rst).
XOIPP CIP SIN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XOIPN CIP SIN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XOINP CIN SIP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XOINN CIN SIP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XOQPP CQP SQN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XOQPN CQP SQN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XOQNP CQN SQP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XOQNN CQN SQP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
.ends lo_level
