Makring start-up after enable: LO self-biased stage and IF common-mode loop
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
* FAST and BOOST fall 62.5 ns later, the shortest window that the sequencer gives.
Ven en_source 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren en_source en_in 50
Xen_buffer en en_in vdd 0 sg13g2_buf_1
Vfast fast_source 0 pwl(0 {vdd} 72.5n {vdd} 72.6n 0)
Rfast fast_source fast_in 50
Xfast_buffer fast fast_in vdd 0 sg13g2_buf_1
Vboost boost_source 0 pwl(0 0 10n 0 10.1n {vdd} 72.5n {vdd} 72.6n 0)
Rboost boost_source boost_in 50
Xboost_buffer boost boost_in vdd 0 sg13g2_buf_1

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

.control
save v(en) v(xtop.xbuffer.inp) v(xtop.xbuffer.inn) v(xtop.xbuffer.pgp) v(xtop.xbuffer.pgn) v(ifp) v(ifn)
tran 10p 150n 0 20p
let enable = v(en)
let input_p = v(xtop.xbuffer.inp)
let input_n = v(xtop.xbuffer.inn)
let gate_p = v(xtop.xbuffer.pgp)
let gate_n = v(xtop.xbuffer.pgn)
let output_cm = 0.5 * (v(ifp) + v(ifn))
write startup.raw enable input_p input_n gate_p gate_n output_cm
.endc
.end
