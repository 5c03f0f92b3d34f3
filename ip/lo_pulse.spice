.subckt lo_nor FALL RISE OUT VDD VSS

* PULL-DOWN
* Either input ends the pulse through one NMOS, which falls faster than the next pulse rises
* through the series PMOS, and that is the dead time at each handover.
XNF OUT FALL VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2
XNR OUT RISE VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2

* PULL-UP
* RISE is the input that falls last, so its PMOS sits next to the output.
XPF MID FALL VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
XPR OUT RISE MID VDD sg13_lv_pmos w=10u l=0.13u ng=4
.ends lo_nor


.subckt lo_pulse CIP CIN CQP CQN P0 P90 P180 P270 VDD VSS

* QUARTER PULSES
* Each output is high while both of its inputs are low, so P0 runs while QP and IN are both low.
XP0 CQP CIN P0 VDD VSS lo_nor
XP90 CIN CQN P90 VDD VSS lo_nor
XP180 CQN CIP P180 VDD VSS lo_nor
XP270 CIP CQP P270 VDD VSS lo_nor
.ends lo_pulse
