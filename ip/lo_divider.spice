.subckt lo_divider LO2P LO2N IP IN QP QN NBIAS EN VDD VSS

* ENABLE INVERTER
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* MIRROR GATE
XSGN NBIAS EN NGATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSGP NBIAS ENB NGATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSGD NGATE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* CLOCK BIAS
* One mirror unit through a load-type resistor puts the clock gates about 0.35 V below VDD, so the
* tails keep their V_DS at ss_cold and the clock pairs stay out of deep triode at ff_hot.
XRCK RTOP VCK VSS rppd w=0.5u l=57u                            ; 30 kohm, 10 uA
XMCK VCK NGATE VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* CLOCK BIAS IN POWER-DOWN
* The clock gates go to VSS, so the clock pairs stack the tails' leakage while the LO still runs.
XSCK RTOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XDCK VCK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* CLOCK COUPLING
XCCP CKP LO2P cap_cmim w=11.5u l=11.5u                         ; 200 fF, 170 ohm at 4.74 GHz
XCCN CKN LO2N cap_cmim w=11.5u l=11.5u
XRCP CKP VCK VSS rppd w=0.5u l=38u                             ; 20 kohm, 40 MHz corner
XRCN CKN VCK VSS rppd w=0.5u l=38u

* LATCH I
* Tracks while LO2P is high. Loads of 2.4 kohm with 190 uA give 0.45 V per side, enough to steer
* the next latch fully, with an RC that still tracks a 6 GHz clock at ss_cold.
XTA TA NGATE VSS VSS sg13_lv_nmos w=38u l=0.5u ng=19            ; 19 units, 190 uA
XCAT SAT CKP TA VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCAH SAH CKN TA VSS sg13_lv_nmos w=3u l=0.13u ng=2
XDAP IN QN SAT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XDAN IP QP SAT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XLAP IN IP SAH VSS sg13_lv_nmos w=4u l=0.13u ng=2              ; as strong as the data pair, so it holds at 4 GHz
XLAN IP IN SAH VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRAP VDD IP VSS rppd w=1u l=9u
XRAN VDD IN VSS rppd w=1u l=9u

* LATCH Q
* Tracks while LO2N is high and follows latch I, so QP lags IP by a quarter of the output period.
XTB TB NGATE VSS VSS sg13_lv_nmos w=38u l=0.5u ng=19
XCBT SBT CKN TB VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCBH SBH CKP TB VSS sg13_lv_nmos w=3u l=0.13u ng=2
XDBP QN IP SBT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XDBN QP IN SBT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XLBP QN QP SBH VSS sg13_lv_nmos w=4u l=0.13u ng=2
XLBN QP QN SBH VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRBP VDD QP VSS rppd w=1u l=9u
XRBN VDD QN VSS rppd w=1u l=9u
.ends lo_divider
