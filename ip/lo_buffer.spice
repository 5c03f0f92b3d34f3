.subckt lo_selfbias LO IN FB OUT PG VBP ENB VDD VSS

* INPUT COUPLING
* The NMOS and PMOS gates are coupled apart. The NMOS gate settles through R_f at the Vgs that
* carries the PMOS's current, so the stage current is set by VBP and not by VDD - Vtn - |Vtp|, which
* leaves an inverter at its trip point with 3.5 uA at ss_cold.
Xcin LO IN cap_cmim w=10u l=10u                  ; 150 fF, 448 ohm at 2.37 GHz
Xcp LO PG cap_cmim w=10u l=10u                   ; as C_in, so both gates get the same LO

* BIAS
Xrf OUT FB VSS rhigh w=0.5u l=15u                ; about 45 kohm, R_f*C_in near 7 ns
Xrb VBP PG VSS rhigh w=0.5u l=15u                ; as R_f, so PG settles with IN at wake-up

* AMPLIFIER
Xn OUT IN VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=2  ; rests near 0.6 V, close to the taper's trip
Xp OUT PG HEAD VDD sg13_lv_pmos w=6.4u l=0.13u ng=2 ; 3.2 times the diode: 41, 73, 113 uA at ss, tt, ff

* POWER-DOWN
* The header cuts the only supply path, and the clamp holds OUT, and through R_f the NMOS gate, at
* VSS. Both gates then rest at VSS with the LO riding on them, and the LO drives no junction and no
* path to the supply.
Xhead HEAD ENB VDD VDD sg13_lv_pmos w=12.8u l=0.13u ng=4 ; twice Xp, 8 to 14 mV drop
Xpd OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum, to load S1 little
.ends lo_selfbias


.subckt lo_reference VBP EN ENB VDD VSS

* REPLICA OF THE STAGE PMOS
* Each header is twice its PMOS, so the header drops match.
Xhead HEAD ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xdiode VBP VBP HEAD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xr VBP RB VSS rppd w=0.5u l=50u                   ; 26 kohm, 15 to 32 uA; rhigh would spread it 3.7:1
Xfoot RB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 13 to 23 mV drop

* POWER-DOWN
* Holding both stage PMOS gates at VSS keeps each gate oxide within the LO peak. Held at VDD they
* would see VDD plus the peak against a clamped drain (2.2 V at +6 dBm, ff_hot).
Xdown VBP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lo_reference


.subckt lo_buffer LOP LON EN DP DN VDD VSS

* ENABLE INVERTER
* Powered in power-down as well, so ENB is always driven.
Xenp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xenn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SELF-BIASED INPUT STAGES
Xreference VBP EN ENB VDD VSS lo_reference
Xfirstp LOP INP INP S1P PGP VBP ENB VDD VSS lo_selfbias
Xfirstn LON INN INN S1N PGN VBP ENB VDD VSS lo_selfbias

* TAPER STAGE 1
* The self-biased stage, this stage and the latch are sized so that S1 and T1 still swing near the
* rails at ss_cold with about 3 fF of wiring on each. At half these widths the extracted buffer's
* duty cycle spread over 17 to 75 % across ten mismatch seeds there.
Xt1p_p T1P S1P H1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; light load on the self-biased stage
Xt1p_n T1P S1P F1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
Xt1n_p T1N S1N H1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
Xt1n_n T1N S1N F1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
Xh1 H1 ENB VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=4
Xf1 F1 EN VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4

* ANTIPHASE LATCH
* Half the strength of taper stage 1, enough to pull the two sides into antiphase
* without stalling the edges.
Xxp_p T1P T1N HX VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
Xxp_n T1P T1N FX VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
Xxn_p T1N T1P HX VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
Xxn_n T1N T1P FX VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
Xhx HX ENB VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2
Xfx FX EN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2

* TAPER STAGE 2
Xt2p_p DP T1P H2 VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 ; fan-out of 2.5 into lo_final
Xt2p_n DP T1P F2 VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
Xt2n_p DN T1N H2 VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
Xt2n_n DN T1N F2 VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
Xh2 H2 ENB VDD VDD sg13_lv_pmos w=12.8u l=0.13u ng=4
Xf2 F2 EN VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=4
.ends lo_buffer
