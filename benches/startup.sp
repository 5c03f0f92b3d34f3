Makring LO driver start-up after enable
.include $ROOT/ip/makring.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* LO
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50
Rrfp rfp 0 50
Rrfn rfn 0 50

* ENABLE AT 10 NS
Ven en_source 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren en_source en_in 50
Xen_buffer en en_in vdd 0 sg13g2_buf_1
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog

.control
save v(en) v(xtop.xbuffer.inp) v(xtop.xbuffer.inn)
tran 10p 150n 0 20p
let enable = v(en)
let input_p = v(xtop.xbuffer.inp)
let input_n = v(xtop.xbuffer.inn)
write startup.raw enable input_p input_n
.endc
.end
