.subckt if_stage_iq XP XN IFP IFN CTRL NGATE ENB NBIAS EN FAST BOOST VDD VSS

* LOCAL INVERSES
XIEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIFP FASTB FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIFN FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIBP BOOSTB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIBN BOOSTB BOOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* HOLD CAPACITOR
* Two plates in antiparallel keep XP and XN loaded alike. 3 pF with 250 ohm differential puts the pole near 210 MHz.
XCH1 XP XN cap_cmim w=31.6u l=31.6u
XCH2 XN XP cap_cmim w=31.6u l=31.6u

* MIRROR GATE
XSGN NBIAS EN NGATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSGP NBIAS ENB NGATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSGD NGATE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* TAIL
XMT TAIL NGATE VSS VSS sg13_lv_nmos w=122u l=0.5u ng=61 ; 61 units, 560 uA at this V_DS

* PMOS BIAS
XMR PBIAS NGATE VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; one unit, 10 uA
XPR PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 ; 5 uA per finger
XPU PBIAS EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS BIAS BOOST
* PBIAS starts at VDD after power-down and carries 0.5 pF of PMOS gates. While BOOST is high a
* fourfold copy of the reference leg joins it at the same density, so it settles faster without moving.
XQRN PBRET NGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XQRS PBIAS BOOST PBRET VSS sg13_lv_nmos w=4u l=0.13u ng=2
XQRP PBIAS PBIAS PBTOP VDD sg13_lv_pmos w=8u l=0.5u ng=8
XQRT PBTOP BOOSTB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* INPUT COUPLING
XCIP GP XP cap_cmim w=31.6u l=31.6u ; 1.5 pF, bottom plate on the driven side
XCIN GN XN cap_cmim w=31.6u l=31.6u
XRIP GP CM VSS rppd w=0.5u l=98u ; 50 kohm, 2.1 MHz corner with C_if
XRIN GN CM VSS rppd w=0.5u l=98u

* INPUT DIVIDER
* The quarter-pulse ring hands the pair about 2 dB more IF than the single mixer's ring. Two plates
* in antiparallel across the gates divide C_if down by 3.5 dB, so the pair's range sets P1dB no
* earlier than in the single mixer.
XCDA GP GN cap_cmim w=11u l=11u ; 180 fF each, 0.72 pF per side against C_if
XCDB GN GP cap_cmim w=11u l=11u

* FAST BYPASS
* The PMOS half is needed because CM sits within 0.3 V of VDD, where the NMOS alone turns off.
XFNP GP FAST CM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XFPP GP FASTB CM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XFNN GN FAST CM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XFPN GN FASTB CM VDD sg13_lv_pmos w=2u l=0.13u ng=1

* PAIR
XM1 IFN GP TAIL VSS sg13_lv_nmos w=9.6u l=0.18u ng=8 ; 35 uA per finger
XM2 IFP GN TAIL VSS sg13_lv_nmos w=9.6u l=0.18u ng=8

* LOADS
XRLP VDD IFP VSS rppd w=2u l=53.6u ; 7 kohm
XRLN VDD IFN VSS rppd w=2u l=53.6u

* LOAD BLEED
* PMOS sources carry three quarters of the pair current, so the loads can be 7 kohm with only 0.4 V across them.
* The common-mode loop sets most of it through CTRL. The fixed part from PBIAS centres the loop at tt.
XPBP IFP PBIAS VDD VDD sg13_lv_pmos w=13u l=0.5u ng=13 ; 65 uA
XPBN IFN PBIAS VDD VDD sg13_lv_pmos w=13u l=0.5u ng=13
XPCP IFP CTRL VDD VDD sg13_lv_pmos w=32u l=0.5u ng=32 ; 160 uA, twice the loop's diode
XPCN IFN CTRL VDD VDD sg13_lv_pmos w=32u l=0.5u ng=32

* COMMON-MODE REPLICA
XPRS CM PBIAS VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7 ; 35 uA, one pair finger
XMPR CM CM SREP VSS sg13_lv_nmos w=1.2u l=0.18u ng=1
XRS SREP VSS VSS rppd w=1u l=27.5u ; 7.1 kohm, 0.25 V for the tail
XCMD CM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pair gates to VSS in power-down, cuts leakage at ff_hot

* PRE-CHARGE
* A sixfold copy of the replica is switched onto CM while BOOST is high. It settles at the replica voltage,
* so CM is close to final when BOOST falls.
XBPS BTOP PBIAS VDD VDD sg13_lv_pmos w=42u l=0.5u ng=42 ; 210 uA
XBSW CM BOOSTB BTOP VDD sg13_lv_pmos w=10u l=0.13u ng=2
XBPR CM CM SBST VSS sg13_lv_nmos w=7.2u l=0.18u ng=6
XBRS SBST BRET VSS rppd w=2u l=9.2u ; 1.2 kohm
XBNS BRET BOOST VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends if_stage_iq


.subckt if_amp_iq XP XN IFP IFN NBIAS EN FAST BOOST VDD VSS
Xstage XP XN IFP IFN CTRL NGATE ENB NBIAS EN FAST BOOST VDD VSS if_stage_iq
Xcmfb IFP IFN CTRL NGATE EN ENB VDD VSS if_cmfb
.ends if_amp_iq
