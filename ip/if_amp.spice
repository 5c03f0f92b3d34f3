.subckt if_stage XP XN IFP IFN CTRL NGATE ENB NBIAS EN FAST BOOST VDD VSS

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

* FAST BYPASS
* The PMOS half is needed because CM sits within 0.3 V of VDD at ss_cold, where the NMOS alone turns off.
XFNP GP FAST CM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XFPP GP FASTB CM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XFNN GN FAST CM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XFPN GN FASTB CM VDD sg13_lv_pmos w=2u l=0.13u ng=1

* PAIR
* Wide enough to sit near weak inversion, where gm is highest for the current (5.2 mS at tt). The
* degeneration then buys the linear range for little gain and no more noise than the plain pair had.
XM1 IFN GP SP VSS sg13_lv_nmos w=115.2u l=0.18u ng=48 ; 5.8 uA per finger
XM2 IFP GN SN VSS sg13_lv_nmos w=115.2u l=0.18u ng=48

* SOURCE DEGENERATION
XRDP SP COMMON VSS rppd w=4u l=2.4u ; 173 ohm, 48 mV at 280 uA
XRDN SN COMMON VSS rppd w=4u l=2.4u

* TAIL SWITCH
* The wide pair leaks 0.2 uA a side into the off tail at ff_hot. The switch stacks a third off device
* into that path in power-down. It carries only the tail current, so it leaves the differential
* signal alone and costs 6 to 9 mV of the tail's headroom, which the replica copies.
XTSW COMMON EN TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=32

* LOADS
XRLP VDD IFP VSS rppd w=2u l=26u ; 3.4 kohm
XRLN VDD IFN VSS rppd w=2u l=26u

* LOAD BLEED
* PMOS sources carry half the pair current, so the loads can be 3.4 kohm with 0.46 V across them.
* The common-mode loop sets most of it through CTRL. The fixed part from PBIAS centres the loop at tt.
XPBP IFP PBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=5 ; 25 uA
XPBN IFN PBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=5
XPCP IFP CTRL VDD VDD sg13_lv_pmos w=24u l=0.5u ng=24 ; 120 uA, 1.5 times the loop's diode
XPCN IFN CTRL VDD VDD sg13_lv_pmos w=24u l=0.5u ng=24

* COMMON-MODE REPLICA
* An eighth of one side of the pair with its degeneration, on top of the tail's V_DS.
XPRS CM PBIAS VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7 ; 35 uA
XMPR CM CM SDEG VSS sg13_lv_nmos w=14.4u l=0.18u ng=6
XRDR SDEG SSW VSS rppd w=0.5u l=2.4u ; 8 R_s, an eighth of the width
XRSW SSW EN SREP VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; a sixteenth of the tail switch
XRS SREP VSS VSS rppd w=1u l=30u ; 7.8 kohm, 0.27 V for the tail
XCMD CM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pair gates to VSS in power-down, cuts leakage at ff_hot

* PRE-CHARGE
* A sixfold copy of the replica is switched onto CM while BOOST is high. It settles at the replica voltage,
* so CM is close to final when BOOST falls.
XBPS BTOP PBIAS VDD VDD sg13_lv_pmos w=42u l=0.5u ng=42 ; 210 uA
XBSW CM BOOSTB BTOP VDD sg13_lv_pmos w=10u l=0.13u ng=2
XBPR CM CM SBDEG VSS sg13_lv_nmos w=86.4u l=0.18u ng=36
XBRD SBDEG SBST VSS rppd w=3u l=2.4u
XBRS SBST BRET VSS rppd w=2u l=9.8u ; 1.3 kohm
XBNS BRET BOOST VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends if_stage


.subckt if_cmfb IFP IFN CTRL NGATE EN ENB VDD VSS

* COMMON-MODE SENSE
* The capacitors bypass the sense resistors above a few MHz, which gives the loop 13 to 36 degrees
* of phase lead at its crossover.
XRSP IFP SENSE VSS rhigh w=0.5u l=35u ; about 100 kohm, 40 times the load per side
XRSN IFN SENSE VSS rhigh w=0.5u l=35u
XCFP IFP SENSE cap_cmim w=5.8u l=5.8u ; 50 fF
XCFN IFN SENSE cap_cmim w=5.8u l=5.8u

* REFERENCE
* VREF sits 0.385 VDD below VDD, so the loads' drop follows the supply. That splits the headroom
* at 1.08 V evenly between the bleeds and the degenerated pair.
XMVS VTOP ENB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 ; VREF at VSS in power-down
XRVT VTOP VREF VSS rppd w=0.5u l=75u ; 38 kohm over two 31 kohm units, 12 uA
XRVM VREF VMID VSS rppd w=0.5u l=60u
XRVB VMID VSS VSS rppd w=0.5u l=60u

* ERROR AMPLIFIER
* The diodes carry two thirds of the trimmed bleed's current, so the pole at CTRL (their gm against
* the bleeds' gates) sits far enough above the loop's crossover at ff, -40 C and 1.32 V.
XMCT CTAIL NGATE VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16 ; 160 uA
XMCS SDIODE SENSE CTAIL VSS sg13_lv_nmos w=16u l=0.25u ng=8
XMCR CTRL VREF CTAIL VSS sg13_lv_nmos w=16u l=0.25u ng=8
XPCS SDIODE SDIODE DIODES VDD sg13_lv_pmos w=16u l=0.5u ng=16 ; keeps both input drains at one Vgs
XPCD CTRL CTRL DIODES VDD sg13_lv_pmos w=16u l=0.5u ng=16 ; 80 uA

* POWER-DOWN
* The off tail leaks 0.2 uA at ff_hot when its drain is pulled up, so in power-down VREF falls
* to VSS and the diodes' header opens. The loop takes up the header's 10 mV in operation.
XPCH DIODES ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XPCU CTRL EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; bleed trim off
.ends if_cmfb


.subckt if_amp XP XN IFP IFN NBIAS EN FAST BOOST VDD VSS
Xstage XP XN IFP IFN CTRL NGATE ENB NBIAS EN FAST BOOST VDD VSS if_stage
Xcmfb IFP IFN CTRL NGATE EN ENB VDD VSS if_cmfb
.ends if_amp
