Makring model block run: bias nodes from enable, FAST held for the longest sequencer window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/makring.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* LO AND RF
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

* ENABLE AT 10 NS
* FAST and BOOST fall at @fall_ns@ ns, the sequencer's longest window (release just after a CLK edge).
* The bias nodes are named as the macro's netlist names them, flat once it is extracted.
Ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
Ren en_source en_in 50
Xen_buffer en en_in vdd 0 sg13g2_buf_1
Vfast fast_source 0 pwl(0 {vdd} @fall_ns@n {vdd} @fall_end_ns@n 0)
Rfast fast_source fast_in 50
Xfast_buffer fast fast_in vdd 0 sg13g2_buf_1
Vboost boost_source 0 pwl(0 0 10n 0 10.1n {vdd} @fall_ns@n {vdd} @fall_end_ns@n 0)
Rboost boost_source boost_in 50
Xboost_buffer boost boost_in vdd 0 sg13g2_buf_1

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

.control
set num_threads=1
save v(ifp) v(ifn) v(fast) v(xtop.@vb@) v(xtop.@cm@) v(xtop.@pbias@)
+ v(xtop.@ctrl@) v(xtop.@ngate@) v(xtop.@gp@) v(xtop.@gn@)
tran 10p @stop_ns@n 0 20p
let if_diff = v(ifp) - v(ifn)
let fast_level = v(fast)
let node_vb = v(xtop.@vb@)
let node_cm = v(xtop.@cm@)
let node_pbias = v(xtop.@pbias@)
let node_ctrl = v(xtop.@ctrl@)
let node_ngate = v(xtop.@ngate@)
let node_gates = (v(xtop.@gp@) + v(xtop.@gn@)) / 2
write wake.raw if_diff fast_level node_vb node_cm node_pbias node_ctrl node_ngate node_gates
.endc
.end
