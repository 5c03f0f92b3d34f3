source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval if_amp {
    variable axis 44.0
    variable input_plate 31.6       ;# side of each C_if plate, um
}

# HELPERS
# Every x is taken from the axis and every y from the bottom edge of the cell.

proc if_amp::rect {layer x1 y1 x2 y2} {
    variable axis
    box values [expr {$axis + min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {$axis + max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A box and its mirror image
proc if_amp::pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc if_amp::hline {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc if_amp::vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc if_amp::strap {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# One cut of Via LEVEL (TopVia1 for 5) centred on (x, y), with its two metal pads
proc if_amp::via {level x y} {
    if {$level == 5} {
        rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.9}] [expr {$x + 0.82}] [expr {$y + 0.9}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    set lower [expr {$level == 1 ? 0.13 : 0.15}]
    rect metal$level [expr {$x - $lower}] [expr {$y - 0.15}] [expr {$x + $lower}] [expr {$y + 0.15}]
    rect metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cuts from Metal FROM up to Metal TO. The inner pads are 0.4 um square for
# the minimum metal area.
proc if_amp::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from && $level < 5} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Tap of KIND (p or n), contacted and covered in Metal1
proc if_amp::tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc if_amp::pin {name index layer x1 y1 x2 y2} {
    variable axis
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {$axis + $x1}]um ${y1}um [expr {$axis + $x2}]um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# MOS cell with separate gate pads on SIDE (top or bottom), no vias and no labels
proc if_amp::mos {type w l nf side} {
    set top [expr {$side eq "top"}]
    return [make_device sg13_lv_$type w $w l $l nf $nf topc $top botc [expr {!$top}] \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}

# Places a MOS cell by the centre of its first stripe and the bottom of its diffusion.
proc if_amp::device {cell instance x y} {
    variable axis
    load $cell
    select top cell
    lassign [box values] left bottom
    select area ndiff,ndiffc,nmos,pdiff,pdiffc,pmos
    lassign [select bbox] diffusion_left diffusion_bottom
    select clear
    place if_amp $cell $instance [format %.3f [expr {$axis + $x - 0.15 - $diffusion_left + $left}]] \
        [format %.3f [expr {$y - $diffusion_bottom + $bottom}]]
    load if_amp
}

# Places a resistor or capacitor cell by the x of its centre and the y of its lower edge.
proc if_amp::centre {cell instance x y} {
    variable axis
    load $cell
    select top cell
    lassign [box values] left bottom right
    place if_amp $cell $instance [format %.3f [expr {$axis + $x - ($right - $left) / 2.0}]] [format %.3f $y]
    load if_amp
}

# Joins the stripes of a row (first at x, PITCH apart, diffusion from y up by w) to their nets.
# A net in ENDS has its stripes drawn on in Metal1 to the y given there; a net in TRACKS gets a
# Via1 on each stripe and a Metal2 track over them at the y given there.
proc if_amp::stripes {x pitch y w nets ends tracks} {
    set spans {}
    foreach net $nets {
        if {[dict exists $ends $net]} {
            set end [dict get $ends $net]
            if {$end < $y} {
                strap $x $end [expr {$y + 0.07}]
            } else {
                strap $x [expr {$y + $w - 0.07}] $end
            }
        } elseif {[dict exists $tracks $net]} {
            via 1 $x [dict get $tracks $net]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set x [expr {$x + $pitch}]
    }
    dict for {net span} $spans {
        lassign $span low high
        set y [dict get $tracks $net]
        if {$low == $high} {
            vline metal2 $low [expr {$y - 0.25}] [expr {$y + 0.25}]
        } else {
            hline metal2 [expr {$low - 0.15}] [expr {$high + 0.15}] $y
        }
    }
}

# Metal1 bars, 0.3 um high, over the gate pads on SIDE of a row, one for each run of fingers
# with the same gate net in NETS ("" for none)
proc if_amp::gates {x pitch l y w side nets} {
    set half [expr {max(0.13, ($l - 0.04) / 2.0)}]
    if {$side eq "top"} {
        set y1 [expr {$y + $w + 0.14}]
        set y2 [expr {$y + $w + 0.44}]
    } else {
        set y1 [expr {$y - 0.44}]
        set y2 [expr {$y - 0.14}]
    }
    set runs {}
    set previous ""
    set centre [expr {$x + $pitch / 2.0}]
    foreach net $nets {
        if {$net ne "" && $net eq $previous} {
            lset runs end 2 [expr {$centre + $half}]
        } elseif {$net ne ""} {
            lappend runs [list $net [expr {$centre - $half}] [expr {$centre + $half}]]
        }
        set previous $net
        set centre [expr {$centre + $pitch}]
    }
    foreach run $runs {
        lassign $run net left right
        rect metal1 $left $y1 $right $y2
    }
}

# Vertical Metal3 from (x, y1) to (x, y2), with a via stack down to Metal LOW1 and LOW2 at its
# ends. A level of 3 leaves that end without a stack.
proc if_amp::riser {x y1 y2 {low1 1} {low2 1}} {
    vline metal3 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
    if {$low1 < 3} {
        stack $x $y1 $low1 3
    }
    if {$low2 < 3} {
        stack $x $y2 $low2 3
    }
}

proc draw_if_amp {} {
    set input_plate $if_amp::input_plate

    # DEVICES
    set bleed [if_amp::mos pmos 1 0.5 90 top]
    set pbias_row [if_amp::mos pmos 1 0.5 51 bottom]
    set pbias_cascode [if_amp::mos pmos 1 0.5 8 bottom]
    set diode_header [if_amp::mos pmos 1 0.13 16 bottom]
    set reference_switch [if_amp::mos pmos 2 0.25 1 top]
    set diodes [if_amp::mos pmos 1 0.5 32 top]
    set bypass_p [if_amp::mos pmos 2 0.13 1 top]
    set small_p [if_amp::mos pmos 0.5 0.13 1 top]
    set inverter_p [if_amp::mos pmos 1 0.13 1 top]
    set boost_top [if_amp::mos pmos 2 0.13 4 top]
    set boost_switch [if_amp::mos pmos 2.5 0.13 4 top]
    set bypass_n [if_amp::mos nmos 2 0.13 1 bottom]
    set small_n [if_amp::mos nmos 0.5 0.13 1 bottom]
    set gate_switch [if_amp::mos nmos 1 0.13 1 bottom]
    set boost_return [if_amp::mos nmos 2 0.13 2 bottom]
    set boost_sink [if_amp::mos nmos 2.5 0.13 4 bottom]
    set mirror [if_amp::mos nmos 2 0.5 77 top]
    set mirror_short [if_amp::mos nmos 2 0.5 5 top]
    set pair [if_amp::mos nmos 1.2 0.18 16 top]
    set pair_dummy [if_amp::mos nmos 1.2 0.18 1 bottom]
    set error_pair [if_amp::mos nmos 2 0.25 16 top]
    set error_dummy [if_amp::mos nmos 2 0.25 1 bottom]
    set replica [if_amp::mos nmos 1.2 0.18 7 top]

    set input_resistor [make_device rppd w 0.5 l 24.5 bar 0 guard 0 vias 0 doports 0]
    set load_resistor [make_device rppd w 2 l 26.8 bar 0 guard 0 vias 0 doports 0]
    set sense_resistor [make_device rhigh w 0.5 l 17.5 bar 0 guard 0 vias 0 doports 0]
    set reference_resistor [make_device rppd w 0.5 l 30 bar 0 guard 0 vias 0 doports 0]
    set replica_resistor [make_device rppd w 1 l 13.75 bar 0 guard 0 vias 0 doports 0]
    set boost_resistor [make_device rppd w 2 l 4.6 bar 0 guard 0 vias 0 doports 0]

    set hold_plate [make_device cap_cmim w 31.6 l 31.6 wmax 31.6 lmax 31.6 doports 0]
    set input_cap [make_device cap_cmim w $input_plate l $input_plate \
        wmax $input_plate lmax $input_plate doports 0]
    set sense_cap [make_device cap_cmim w 5.8 l 5.8 doports 0]

    cellname create if_amp
    load if_amp

    # WELL, TAPS AND RAILS
    # Two VDD rails in the well, joined at both edges, and one VSS rail between the
    # mirror row and the logic NMOS row.
    if_amp::rect nwell -44.0 0.0 44.0 11.2
    if_amp::tap n -43.6 0.4 43.6 1.4
    if_amp::tap n -43.6 6.45 43.6 7.45
    if_amp::pair metal1 -44.0 0.4 -43.0 7.45
    if_amp::tap p -43.6 18.6 43.6 19.6
    if_amp::rect metal1 -44.0 18.6 44.0 19.6

    # BLEED ROW
    # XPBP and XPCP lie left of the axis and XPBN and XPCN are their mirror image. The
    # 13 PBIAS fingers of each side are next to the axis and the 32 CTRL fingers outside.
    set x0 [expr {-45 * 0.88}]
    if_amp::device $bleed XPB_XPC $x0 2.0
    set nets {}
    set fingers {}
    for {set k -45} {$k <= 45} {incr k} {
        if {$k % 2 == 0} {
            lappend nets VDD
        } else {
            lappend nets [expr {$k < 0 ? "IFP" : "IFN"}]
        }
        if {$k < 45} {
            set finger [expr {$k >= 0 ? $k + 1 : -$k}]
            lappend fingers [expr {$finger <= 13 ? "PBIAS" : "CTRL"}]
        }
    }
    if_amp::stripes $x0 0.88 2.0 1.0 $nets {VDD 1.4} {IFP 2.5 IFN 2.5}
    if_amp::gates $x0 0.88 0.5 2.0 1.0 top $fingers
    if_amp::hline metal2 -39.39 39.39 3.9                      ;# CTRL
    foreach finger {16 22 28 34 40} {
        foreach side {-1 1} {
            set x [expr {$side * ($finger - 0.5) * 0.88}]
            if_amp::strap $x 3.14 4.05
            if_amp::via 1 $x 3.9
        }
    }
    foreach finger {2 6 10} {
        if_amp::pair metal1 [expr {($finger - 0.5) * 0.88 - 0.13}] 3.14 \
            [expr {($finger - 0.5) * 0.88 + 0.13}] 4.61       ;# PBIAS to the row above
    }

    # PBIAS ROW
    # From the left: XPCH (ENB), XQRP, XPR, XBPS about the axis, XPRS.
    set x0 [expr {-23 * 0.88}]
    if_amp::device $pbias_row XPR_XBPS_XPRS $x0 4.75
    set nets {}
    for {set k -23} {$k <= 28} {incr k} {
        if {$k == -22} {
            lappend nets PBIAS
        } elseif {$k % 2 != 0} {
            lappend nets VDD
        } else {
            lappend nets [expr {$k > 21 ? "CM" : "BTOP"}]
        }
    }
    if_amp::stripes $x0 0.88 4.75 1.0 $nets {VDD 6.45 PBIAS 4.31} {BTOP 5.51 CM 5.51}
    if_amp::device $pbias_cascode XQRP -29.04 4.75
    if_amp::stripes -29.04 0.88 4.75 1.0 {PBIAS PBTOP PBIAS PBTOP PBIAS PBTOP PBIAS PBTOP PBIAS} \
        {PBIAS 4.31} {PBTOP 4.99}
    if_amp::rect metal1 -29.17 4.31 33.15 4.61                 ;# PBIAS
    if_amp::hline metal2 -28.31 13.15 4.99                     ;# PBTOP
    if_amp::device $diode_header XPCH -38.5 4.75
    set nets {}
    for {set j 0} {$j <= 16} {incr j} {
        lappend nets [expr {$j % 2 ? "DIODES" : "VDD"}]
    }
    if_amp::stripes -38.5 0.51 4.75 1.0 $nets {VDD 6.45} {DIODES 5.51}
    if_amp::gates -38.5 0.51 0.13 4.75 1.0 bottom [lrepeat 16 ENB]
    if_amp::rect metal1 -39.35 4.31 -38.2 4.61                 ;# ENB

    # LOGIC PMOS ROW
    # Diffusion tops at y = 10.5, gate pads facing the logic channel above.
    if_amp::device $reference_switch XMVS -42.0 8.5
    if_amp::stripes -42.0 0.63 8.5 2.0 {VDD VTOP} {VDD 7.45} {}
    if_amp::gates -42.0 0.63 0.25 8.5 2.0 top {ENB}
    if_amp::stack -41.37 10.26 1 3
    if_amp::device $diodes XPCS_XPCD -40.0 9.5
    set nets {}
    set fingers {}
    for {set j 0} {$j <= 32} {incr j} {
        if {$j % 2 == 0} {
            lappend nets DIODES
        } else {
            lappend nets [expr {$j < 16 ? "SDIODE" : "CTRL"}]
        }
        if {$j < 32} {
            lappend fingers [expr {$j < 16 ? "SDIODE" : "CTRL"}]
        }
    }
    if_amp::stripes -40.0 0.88 9.5 1.0 $nets {DIODES 9.0 SDIODE 10.64 CTRL 10.64} {}
    if_amp::gates -40.0 0.88 0.5 9.5 1.0 top $fingers
    if_amp::rect metal1 -40.13 9.0 -11.71 9.36                 ;# DIODES
    if_amp::device $bypass_p XFPP -5.0 8.5
    if_amp::device $bypass_p XFPN 4.49 8.5
    if_amp::stripes -5.0 0.51 8.5 2.0 {GP CM} {} {GP 10.26 CM 9.23}
    if_amp::stripes 4.49 0.51 8.5 2.0 {CM GN} {} {GN 10.26 CM 9.23}
    if_amp::gates -5.0 0.51 0.13 8.5 2.0 top {FASTB}
    if_amp::gates 4.49 0.51 0.13 8.5 2.0 top {FASTB}
    if_amp::device $small_p XPCU 8.9 10.0
    if_amp::stripes 8.9 0.51 10.0 0.5 {VDD CTRL} {VDD 7.45} {CTRL 10.26}
    if_amp::gates 8.9 0.51 0.13 10.0 0.5 top {EN}
    if_amp::device $small_p XPU 10.2 10.0
    if_amp::stripes 10.2 0.51 10.0 0.5 {VDD PBIAS} {VDD 7.45} {PBIAS 10.26}
    if_amp::gates 10.2 0.51 0.13 10.0 0.5 top {EN}
    if_amp::device $boost_top XQRT 11.7 8.5
    if_amp::stripes 11.7 0.51 8.5 2.0 {VDD PBTOP VDD PBTOP VDD} {VDD 7.45} {PBTOP 9.74}
    if_amp::gates 11.7 0.51 0.13 8.5 2.0 top [lrepeat 4 BOOSTB]
    if_amp::device $boost_switch XBSW 16.2 8.0
    if_amp::stripes 16.2 0.51 8.0 2.5 {BTOP CM BTOP CM BTOP} {} {BTOP 9.23 CM 10.26}
    if_amp::gates 16.2 0.51 0.13 8.0 2.5 top [lrepeat 4 BOOSTB]
    if_amp::device $inverter_p XSGP 34.0 9.5
    if_amp::stripes 34.0 0.51 9.5 1.0 {NGATE NBIAS} {} {NGATE 10.26 NBIAS 10.26}
    if_amp::gates 34.0 0.51 0.13 9.5 1.0 top {ENB}
    foreach {name x in out} {XIEP 36.0 EN ENB XIFP 38.0 FAST FASTB XIBP 40.0 BOOST BOOSTB} {
        if_amp::device $inverter_p $name $x 9.5
        if_amp::stripes $x 0.51 9.5 1.0 [list VDD $out] {VDD 7.45} [list $out 10.26]
        if_amp::gates $x 0.51 0.13 9.5 1.0 top [list $in]
    }

    # LOGIC CHANNEL
    # Metal2 tracks between the logic rows. Wherever a PMOS and an NMOS gate share
    # an x, the PMOS gate's net runs on the lower track.
    set track [dict create FASTB 11.25 FAST 11.76 BOOSTB 12.27 BOOST 12.78 ENB 13.29 EN 13.80 \
        CM 14.31 NBIAS 14.82]
    if_amp::hline metal2 -4.9 38.66 11.25                      ;# FASTB
    if_amp::hline metal2 -41.52 -25.6 12.27                    ;# VTOP
    if_amp::hline metal2 -4.9 44.0 11.76                       ;# FAST
    if_amp::hline metal2 -30.35 -19.35 11.76                   ;# SDIODE
    if_amp::hline metal2 12.31 40.66 12.27                     ;# BOOSTB
    if_amp::hline metal2 25.4 44.0 12.78                       ;# BOOST
    if_amp::hline metal2 -41.83 36.66 13.29                    ;# ENB
    if_amp::hline metal2 9.0 44.0 13.80                        ;# EN
    if_amp::hline metal2 -10.7 24.65 14.31                     ;# CM
    if_amp::hline metal2 34.36 44.0 14.82                      ;# NBIAS

    # Gate stubs from the logic PMOS row up to their tracks
    foreach {x net} {-41.685 ENB -4.745 FASTB 4.745 FASTB 9.155 EN 10.455 EN 12.465 BOOSTB
            16.965 BOOSTB 34.255 ENB} {
        set y [dict get $track $net]
        if_amp::strap $x 10.64 [expr {$y + 0.15}]
        if_amp::via 1 $x $y
    }

    # LOGIC NMOS ROW
    # Diffusion bottoms at y = 15.5, gate pads facing the logic channel below.
    if_amp::device $bypass_n XFNP -5.0 15.5
    if_amp::device $bypass_n XFNN 4.49 15.5
    if_amp::stripes -5.0 0.51 15.5 2.0 {GP CM} {} {GP 17.0 CM 16.0}
    if_amp::stripes 4.49 0.51 15.5 2.0 {CM GN} {} {GN 17.0 CM 16.0}
    if_amp::gates -5.0 0.51 0.13 15.5 2.0 bottom {FAST}
    if_amp::gates 4.49 0.51 0.13 15.5 2.0 bottom {FAST}
    if_amp::device $small_n XCMD 8.3 15.5
    if_amp::stripes 8.3 0.51 15.5 0.5 {VSS CM} {VSS 18.6} {CM 15.75}
    if_amp::gates 8.3 0.51 0.13 15.5 0.5 bottom {ENB}
    if_amp::device $boost_sink XBNS 24.8 15.5
    if_amp::stripes 24.8 0.51 15.5 2.5 {VSS BRET VSS BRET VSS} {VSS 18.6} {BRET 17.5}
    if_amp::gates 24.8 0.51 0.13 15.5 2.5 bottom [lrepeat 4 BOOST]
    if_amp::device $boost_return XQRS 29.0 15.5
    if_amp::stripes 29.0 0.51 15.5 2.0 {PBRET PBIAS PBRET} {} {PBRET 17.0 PBIAS 16.0}
    if_amp::gates 29.0 0.51 0.13 15.5 2.0 bottom {BOOST BOOST}
    if_amp::device $small_n XSGD 31.0 15.5
    if_amp::stripes 31.0 0.51 15.5 0.5 {VSS NGATE} {VSS 18.6} {NGATE 15.75}
    if_amp::gates 31.0 0.51 0.13 15.5 0.5 bottom {ENB}
    if_amp::device $gate_switch XSGN 34.0 15.5
    if_amp::stripes 34.0 0.51 15.5 1.0 {NGATE NBIAS} {} {NGATE 15.75 NBIAS 15.75}
    if_amp::gates 34.0 0.51 0.13 15.5 1.0 bottom {EN}
    foreach {name x in out} {XIEN 36.0 EN ENB XIFN 38.0 FAST FASTB XIBN 40.0 BOOST BOOSTB} {
        if_amp::device $small_n $name $x 15.5
        if_amp::stripes $x 0.51 15.5 0.5 [list VSS $out] {VSS 18.6} [list $out 15.75]
        if_amp::gates $x 0.51 0.13 15.5 0.5 bottom [list $in]
    }

    # Gate stubs from the logic NMOS row down to their tracks
    foreach {x net} {-4.745 FAST 4.745 FAST 8.555 ENB 25.565 BOOST 29.51 BOOST 31.255 ENB 34.255 EN} {
        set y [dict get $track $net]
        if_amp::strap $x [expr {$y - 0.15}] 15.36
        if_amp::via 1 $x $y
    }

    # Each inverter has one gate strap through the channel and its output on Metal3.
    foreach {x in out} {36.0 EN ENB 38.0 FAST FASTB 40.0 BOOST BOOSTB} {
        set gate [expr {$x + 0.255}]
        if_amp::strap $gate 10.64 15.36
        if_amp::via 1 $gate [dict get $track $in]
        set drain [expr {$x + 0.51}]
        if_amp::riser $drain 10.26 15.75 2 2
        if_amp::stack $drain [dict get $track $out] 2 3
    }

    # MIRROR ROW
    # XMCT on the left, XMT with its middle finger on the axis, then XQRN and XMR,
    # all on one NGATE bar
    set x0 -40.92
    if_amp::device $mirror XMCT_XMT $x0 20.2
    set nets {}
    for {set s 0} {$s <= 77} {incr s} {
        if {$s % 2 == 0} {
            lappend nets VSS
        } else {
            lappend nets [expr {$s < 16 ? "CTAIL" : "TAIL"}]
        }
    }
    if_amp::stripes $x0 0.88 20.2 2.0 $nets {VSS 19.6} {CTAIL 21.7 TAIL 21.19}
    if_amp::hline metal2 -27.87 -13.85 21.7                    ;# CTAIL on to the error pair
    if_amp::device $mirror_short XQRN_XMR 28.6 20.2
    if_amp::stripes 28.6 0.88 20.2 2.0 {VSS PBRET VSS PBRET VSS PBIAS} {VSS 19.6} {PBRET 21.7 PBIAS 21.7}
    if_amp::rect metal1 -40.71 22.34 34.2 22.64                ;# NGATE

    # PAIR ROW
    # XM1 (A) and XM2 (B) in two-finger units ABBAABBA about the axis, sharing the
    # TAIL stripes. The dummy finger at each end has its gate, source and drain on
    # TAIL, so it stays off and LVS drops it.
    if_amp::device $pair_dummy XDUMMY_LEFT -5.04 23.6
    if_amp::device $pair XM1_XM2 -4.48 23.6
    if_amp::device $pair_dummy XDUMMY_RIGHT 4.48 23.6
    set nets {}
    for {set i -9} {$i <= 9} {incr i} {
        if {$i % 2 == 0 || abs($i) == 9} {
            lappend nets TAIL
        } else {
            lappend nets [expr {abs($i) == 1 || abs($i) == 7 ? "IFN" : "IFP"}]
        }
    }
    if_amp::stripes -5.04 0.56 23.6 1.2 $nets {TAIL 23.16} {IFN 23.93 IFP 24.47}
    set units {GP GN GN GP GP GN GN GP}
    set fingers {}
    foreach unit $units {
        lappend fingers $unit $unit
    }
    if_amp::gates -4.48 0.56 0.18 23.6 1.2 top $fingers
    if_amp::rect metal1 -5.17 23.16 5.17 23.46                 ;# TAIL
    if_amp::hline metal2 -7.35 -2.95 24.47                     ;# IFP to its spine
    if_amp::hline metal2 2.95 7.35 23.93                       ;# IFN to its spine
    foreach x {-2.24 0.0 2.24} {
        if_amp::via 1 $x 23.31
        if_amp::vline metal2 $x 21.04 23.46
    }

    # ERROR PAIR
    # XMCS (A) and XMCR (B) in the same pattern on CTAIL
    if_amp::device $error_dummy XDUMMY_ERROR_LEFT -20.5 23.6
    if_amp::device $error_pair XMCS_XMCR -19.87 23.6
    if_amp::device $error_dummy XDUMMY_ERROR_RIGHT -9.79 23.6
    set nets {}
    for {set m 0} {$m <= 18} {incr m} {
        if {$m % 2 == 1 || $m == 0 || $m == 18} {
            lappend nets CTAIL
        } else {
            set unit [lindex {A B B A A B B A} [expr {$m / 2 - 1}]]
            lappend nets [expr {$unit eq "A" ? "SDIODE" : "CTRL"}]
        }
    }
    if_amp::stripes -20.5 0.63 23.6 2.0 $nets {CTAIL 23.16} {SDIODE 24.1 CTRL 25.1}
    set fingers {}
    foreach unit {SENSE VREF VREF SENSE SENSE VREF VREF SENSE} {
        lappend fingers $unit $unit
    }
    if_amp::gates -19.87 0.63 0.25 23.6 2.0 top $fingers
    if_amp::rect metal1 -20.63 23.16 -9.03 23.46               ;# CTAIL
    if_amp::hline metal2 -19.65 -19.0 24.1                     ;# SDIODE to its riser
    if_amp::via 1 -14.0 23.31
    if_amp::vline metal2 -14.0 21.55 23.46

    # REPLICAS
    # XMPR and XBPR are diodes on CM, so their drains are drawn up into the gate bar.
    if_amp::device $replica XMPR_XBPR 19.6 23.6
    if_amp::stripes 19.6 0.56 23.6 1.2 {SREP CM SBST CM SBST CM SBST CM} {SREP 23.16 SBST 23.16 CM 24.94} {}
    if_amp::gates 19.6 0.56 0.18 23.6 1.2 top [lrepeat 7 CM]
    if_amp::rect metal1 19.75 24.94 24.65 25.24                ;# CM
    if_amp::rect metal1 20.59 23.16 23.09 23.46                ;# SBST
    if_amp::via 1 19.6 23.31
    if_amp::hline metal2 19.45 21.65 23.31                     ;# SREP
    if_amp::via 1 22.96 23.31
    if_amp::hline metal2 22.81 25.9 23.31                      ;# SBST

    # GATE CHANNEL
    # Pair gates on two tracks above the pair, error-pair gates on the same two
    # levels left of it
    foreach x {-3.92 0.0 3.92} {
        if_amp::strap $x 24.94 26.45
        if_amp::via 1 $x 26.3
    }
    foreach x {-2.24 2.24} {
        if_amp::strap $x 24.94 26.96
        if_amp::via 1 $x 26.81
    }
    if_amp::hline metal2 -5.95 4.07 26.3                       ;# GP
    if_amp::hline metal2 -2.39 5.95 26.81                      ;# GN
    foreach x {-19.24 -14.83 -10.42} {
        if_amp::strap $x 25.74 26.45
        if_amp::via 1 $x 26.3
    }
    foreach x {-17.35 -12.31} {
        if_amp::strap $x 25.74 26.96
        if_amp::via 1 $x 26.81
    }
    if_amp::hline metal2 -19.39 -10.27 26.3                    ;# SENSE
    if_amp::hline metal2 -24.625 -12.16 26.81                  ;# VREF

    # RESISTORS
    # Every resistor lies under the C_if plates in series segments whose ends all
    # face down. Left of the axis: R_if, R_load, R_sense and the reference chain;
    # right: the same three mirrored, then XRS and XBRS.
    set bottom 37.0
    set head [expr {$bottom + 0.15}]
    foreach {cell left right places} [list $input_resistor XRIP XRIN {8.0 8.85 9.7 10.55} \
            $load_resistor XRLP XRLN {13.2 15.55} $sense_resistor XRSP XRSN {18.3 19.15}] {
        set index 0
        foreach x $places {
            if_amp::centre $cell ${left}_$index -$x $bottom
            if_amp::centre $cell ${right}_$index $x $bottom
            incr index
        }
    }
    foreach {cell name places} [list $reference_resistor XRV {-21.5 -22.35 -23.2 -24.05 -24.9 -25.75} \
            $replica_resistor XRS {21.5 22.85} $boost_resistor XBRS {25.75 28.1}] {
        set index 0
        foreach x $places {
            if_amp::centre $cell ${name}_$index $x $bottom
            incr index
        }
    }

    # Head covers, and jumpers joining two segments at their top or bottom heads
    foreach {width length x1 x2 end} {
        0.5 24.5 8.0 8.85 top 0.5 24.5 8.85 9.7 bottom 0.5 24.5 9.7 10.55 top
        2 26.8 13.2 15.55 top 0.5 17.5 18.3 19.15 top
    } {
        set half [expr {$width / 2.0}]
        set y [expr {$end eq "top" ? $bottom + $length + 0.71 : $head}]
        if_amp::pair metal1 [expr {$x1 - $half}] [expr {$y - 0.175}] [expr {$x2 + $half}] [expr {$y + 0.175}]
    }
    foreach {width length x1 x2 end} {
        0.5 30 -21.5 -22.35 top 0.5 30 -22.35 -23.2 bottom 0.5 30 -23.2 -24.05 top
        0.5 30 -24.05 -24.9 bottom 0.5 30 -24.9 -25.75 top
        1 13.75 21.5 22.85 top 2 4.6 25.75 28.1 top
    } {
        set half [expr {$width / 2.0}]
        set y [expr {$end eq "top" ? $bottom + $length + 0.71 : $head}]
        if_amp::rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y - 0.175}] \
            [expr {max($x1, $x2) + $half}] [expr {$y + 0.175}]
    }
    foreach {width x} {0.5 8.0 0.5 10.55 2 13.2 2 15.55 0.5 18.3 0.5 19.15} {
        set half [expr {max(0.23, $width / 2.0)}]
        if_amp::pair metal1 [expr {$x - $half}] [expr {$head - 0.175}] [expr {$x + $half}] [expr {$head + 0.175}]
    }
    foreach {width x} {0.5 -21.5 0.5 -25.75 1 21.5 1 22.85 2 25.75 2 28.1} {
        set half [expr {max(0.23, $width / 2.0)}]
        if_amp::rect metal1 [expr {$x - $half}] [expr {$head - 0.175}] [expr {$x + $half}] [expr {$head + 0.175}]
    }

    # CAPACITORS
    # XCH1 (top plate XP) sits left of the axis and XCH2 (top plate XN) right. XCIP and
    # XCIN are held by their inner lower corners at x = -3 and 3, y = 36.5, where both
    # plates are contacted, so the plate size can change without moving a contact.
    if_amp::centre $hold_plate XCH1 -19.4 70.3
    if_amp::centre $hold_plate XCH2 19.4 70.3
    set side [expr {$input_plate + 1.2}]
    if_amp::centre $input_cap XCIP [expr {-3.0 - $side / 2.0}] 36.5
    if_amp::centre $input_cap XCIN [expr {3.0 + $side / 2.0}] 36.5
    if_amp::centre $sense_cap XCFP -17.0 28.4
    if_amp::centre $sense_cap XCFN 17.0 28.4

    # XP AND XN
    # Both come down the gap between the plates on Metal3. Each joins its C_h top plate
    # on TopMetal1, the other C_h's bottom plate on a Metal5 strip across the axis at
    # its own height, and its C_if bottom plate near the inner corner.
    if_amp::vline metal3 -1.5 37.35 103.6
    if_amp::vline metal3 1.5 37.35 103.6
    if_amp::stack -1.5 90.0 3 6
    if_amp::rect metal6 -4.0 89.1 -0.68 90.9
    if_amp::rect metal5 -2.1 89.5 3.05 90.5
    if_amp::stack 1.5 84.0 3 6
    if_amp::rect metal6 0.68 83.1 4.0 84.9
    if_amp::rect metal5 -3.05 83.5 2.1 84.5
    if_amp::pair metal4 -4.15 37.35 -1.35 37.65
    foreach side {-1 1} {
        if_amp::via 3 [expr {$side * 1.5}] 37.5
        if_amp::via 4 [expr {$side * 4.0}] 37.5
    }

    # GP AND GN
    # The C_if top plate leaves on a TopMetal1 tab below its inner corner and drops
    # to Metal3, which runs down to the pair's gate track and on to the bypass
    # switches.
    if_amp::pair metal6 -5.44 33.45 -3.8 38.0
    foreach side {-1 1} {
        set x [expr {$side * 4.62}]
        if_amp::via 5 $x 34.3
        if_amp::stack $x 34.3 3 5
    }
    if_amp::pair metal5 -5.22 33.7 -4.02 34.9
    if_amp::riser -4.62 26.3 37.15 2 2
    if_amp::riser 4.62 26.81 37.15 2 2
    if_amp::pair metal2 -8.15 37.0 -4.47 37.3
    if_amp::via 1 -8.0 $head
    if_amp::via 1 8.0 $head
    if_amp::riser -5.8 10.26 26.3 2 2
    if_amp::riser 5.8 10.26 26.81 2 2
    if_amp::pair metal2 -5.95 10.11 -4.85 10.41
    if_amp::pair metal2 -5.95 16.85 -4.85 17.15
    if_amp::via 2 -5.8 17.0
    if_amp::via 2 5.8 17.0

    # IFP AND IFN
    # A Metal3 spine on each side runs from the bleed row's drain track past the pair's
    # drains up to the load and sense resistors. The C_f top plate joins it on TopMetal1.
    if_amp::riser -7.2 2.5 36.5 2 2
    if_amp::riser 7.2 2.5 36.5 2 2
    if_amp::stack -7.2 24.47 2 3
    if_amp::stack 7.2 23.93 2 3
    foreach x {13.2 18.3} {
        if_amp::pair metal1 [expr {$x - 0.13}] 36.35 [expr {$x + 0.13}] [expr {$head - 0.1}]
        if_amp::via 1 $x 36.5
        if_amp::via 1 -$x 36.5
    }
    if_amp::pair metal2 -18.45 36.35 -7.05 36.65
    foreach side {-1 1} {
        set x [expr {$side * 7.2}]
        if_amp::stack $x 30.5 3 6
    }
    if_amp::pair metal6 -14.5 29.6 -6.38 31.4
    if_amp::riser -20.0 0.15 2.5 3 2
    if_amp::riser 20.0 0.15 2.5 3 2

    # SENSE
    # Both sense resistors, both C_f bottom plates and the XMCS gates
    if_amp::riser -19.15 26.3 $head 2 1
    if_amp::riser 19.15 29.0 $head 3 1
    if_amp::via 3 -19.15 29.0
    if_amp::via 3 19.15 29.0
    if_amp::hline metal4 -19.3 19.3 29.0
    if_amp::via 4 -17.0 29.0
    if_amp::via 4 17.0 29.0

    # CM
    # The ends of R_if, the bypass switches, XCMD, XBSW, the replicas and XPRS meet on
    # the CM track of the channel.
    if_amp::riser -10.55 14.31 $head 2 1
    if_amp::riser 10.55 14.31 $head 2 1
    if_amp::via 2 10.55 15.75
    if_amp::hline metal2 8.66 10.7 15.75
    foreach side {-1 1} {
        set x [expr {$side * 4.49}]
        if_amp::riser $x 9.23 16.0 2 2
        if_amp::stack $x 14.31 2 3
    }
    if_amp::riser 17.5 10.26 14.31 2 2
    if_amp::riser 24.5 5.51 25.09 2 1
    if_amp::stack 24.5 14.31 2 3

    # VDD AND VSS TO THE RESISTORS
    if_amp::riser -15.55 6.95 $head 1 1
    if_amp::riser 15.55 6.95 $head 1 1
    if_amp::riser -21.5 19.1 $head 1 1
    if_amp::riser 22.85 19.1 $head 1 1

    # REFERENCE
    # VREF to the XMCR gates, VTOP along the channel to XMVS
    if_amp::strap -24.475 36.35 [expr {$head - 0.1}]
    if_amp::riser -24.475 26.81 36.5 2 1
    if_amp::riser -25.75 12.27 $head 2 1
    if_amp::riser -41.37 10.26 12.27 2 2

    # ERROR AMPLIFIER
    # SDIODE and CTRL run down to the diodes, and CTRL on to the bleeds' track and XPCU.
    if_amp::riser -19.5 11.76 24.1 2 2
    if_amp::riser -30.2 10.79 11.76 1 2
    if_amp::riser -12.4 3.9 25.1 2 2
    if_amp::stack -12.4 10.79 1 3
    if_amp::riser 9.41 3.9 10.26 2 2
    if_amp::riser -33.0 5.51 9.18 2 1
    if_amp::riser -39.2 4.46 13.29 1 2

    # BIAS NETS
    # XPU's PBIAS lands on the bar through a flat Metal2 pad, which keeps clear of the
    # PBTOP track just above.
    if_amp::riser 10.71 4.46 10.26 3 2                         ;# PBIAS, XPU
    if_amp::via 1 10.71 4.46
    if_amp::rect metal2 10.46 4.31 10.96 4.61
    if_amp::via 2 10.71 4.46
    if_amp::riser 29.51 4.46 16.0 1 2                          ;# PBIAS, XQRS
    if_amp::riser 33.0 4.46 21.7 1 2                           ;# PBIAS, XMR
    if_amp::riser 12.7 4.99 9.74 2 2                           ;# PBTOP
    if_amp::riser 17.0 5.51 9.23 2 2                           ;# BTOP
    if_amp::riser 29.8 17.0 21.7 2 2                           ;# PBRET
    if_amp::riser 28.1 17.5 $head 2 1                          ;# BRET
    if_amp::hline metal2 26.33 28.25 17.5
    if_amp::riser 21.5 23.31 $head 2 1                         ;# SREP
    if_amp::riser 25.75 23.31 $head 2 1                        ;# SBST
    if_amp::riser 31.51 15.75 22.49 2 1                        ;# NGATE
    if_amp::riser 34.0 10.26 22.49 2 1
    if_amp::stack 34.0 15.75 2 3
    if_amp::riser 34.51 10.26 15.75 2 2                        ;# NBIAS
    if_amp::stack 34.51 14.82 2 3

    # PORTS, in the order of the schematic
    if_amp::pin XP 1 metal3 -1.65 103.3 -1.35 103.6
    if_amp::pin XN 2 metal3 1.35 103.3 1.65 103.6
    if_amp::pin IFP 3 metal3 -20.15 0.0 -19.85 0.3
    if_amp::pin IFN 4 metal3 19.85 0.0 20.15 0.3
    if_amp::pin NBIAS 5 metal2 43.6 14.67 44.0 14.97
    if_amp::pin EN 6 metal2 43.6 13.65 44.0 13.95
    if_amp::pin FAST 7 metal2 43.6 11.61 44.0 11.91
    if_amp::pin BOOST 8 metal2 43.6 12.63 44.0 12.93
    if_amp::pin VDD 9 metal1 43.0 6.45 44.0 7.45
    if_amp::pin VSS 10 metal1 43.0 18.6 44.0 19.6
}
