proc draw_lna_bias {} {
    load lna_bias

    # RAILS
    # Metal1 and Metal2 run under each Metal3 rail, so that ties and sources drop
    # straight onto it. They stop 0.5 um short of the leaf's side edges.
    foreach {net y} {vss 0 vdd 172} {
        pin $net 3 0 $y 115 [expr {$y + 3}]
        rect metal1 0.5 [expr {$y + 0.6}] 114.5 [expr {$y + 2.4}]
        rect metal2 0.5 [expr {$y + 0.6}] 114.5 [expr {$y + 2.4}]
        for {set x 3} {$x < 113} {incr x 10} {
            vias 1 3 $x [expr {$y + 1.2}] [expr {$x + 0.6}] [expr {$y + 1.8}]
        }
    }
    set vss_y 1.5
    set vdd_y 173.5

    # Metal3 tracks above RS and RSIL
    set track {ngate 62 vbp 65 start 68 vbn 71 en_n 74 en 77 vbn_hb 80 vbn_lb 83 mref_d 86 band 89 band_n 92}
    foreach net {ngate vbp start vbn en_n en vbn_hb vbn_lb mref_d band band_n} {
        set taps($net) {}
    }

    # BETA MULTIPLIER PAIR
    # MN1 between two pairs of MN2 about a common centre, a dummy at each end
    set row {MD_0 MN2_3 MN2_2 MN1 MN2_1 MN2_0 MD_1}
    set pitch 5.4   ;# neighbouring rings overlap into one tie ring
    for {set i 0} {$i < 7} {incr i} {
        dev [lindex $row $i] sg13_lv_nmos [expr {3.0 + $pitch * $i}] 6.0 \
            w 16 l 4 guard 1 viagate 100
    }
    lassign [bbox MN1] x1 y1 x2 y2
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set row_ring_y [expr {$centre_y - 8.59}]

    # Row buses on Metal3
    set bus {vss 8.0 degen 11.5 vbp 15.0 ngate 20.0}
    set column_x {}
    foreach {inst terminal net} {
        MD_0 D vss  MD_0 S vss  MD_1 D vss  MD_1 S vss
        MN1 D ngate  MN1 S vss
        MN2_0 D vbp  MN2_0 S degen  MN2_1 D vbp  MN2_1 S degen
        MN2_2 D vbp  MN2_2 S degen  MN2_3 D vbp  MN2_3 S degen
    } {
        set x [lindex [at $inst $terminal] 0]
        set y [dict get $bus $net]
        vias 2 3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        dict lappend column_x $net $x
    }
    set vss_strap_x 1.0
    set vbp_drop_x 42.5
    set degen_drop_x 43.5
    wire 3 1.0 $vss_strap_x 8.0 [tcl::mathfunc::max {*}[dict get $column_x vss]] 8.0
    wire 3 1.0 [tcl::mathfunc::min {*}[dict get $column_x degen]] 11.5 $degen_drop_x 11.5
    wire 3 1.0 [tcl::mathfunc::min {*}[dict get $column_x vbp]] 15.0 $vbp_drop_x 15.0
    foreach {x y} [list $vss_strap_x 8.0 $degen_drop_x 11.5 $vbp_drop_x 15.0] {
        vias 2 3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # Gate bus, tied to the MN1 drain
    set gate_y 24.5
    set gate_x {}
    foreach inst {MN2_3 MN2_2 MN1 MN2_1 MN2_0} {
        lassign [at $inst G] x y
        wire 2 0.6 $x $y $x $gate_y
        lappend gate_x $x
    }
    wire 2 0.6 [lindex $gate_x 0] $gate_y [lindex $gate_x end] $gate_y
    set x [lindex [dict get $column_x ngate] 0]
    wire 3 0.6 $x 20.0 $x $gate_y
    vias 2 3 [expr {$x - 0.3}] [expr {$gate_y - 0.3}] [expr {$x + 0.3}] [expr {$gate_y + 0.3}]
    set x [lindex $gate_x 2]
    wire 2 0.6 $x $gate_y $x [dict get $track ngate]
    lappend taps(ngate) $x
    wire 2 0.6 $vbp_drop_x 15.0 $vbp_drop_x [dict get $track vbp]
    lappend taps(vbp) $vbp_drop_x

    # Dummy gates to vss
    foreach inst {MD_0 MD_1} {
        lassign [at $inst G] x y
        wire 2 0.6 $x [expr {2 * $centre_y - $y}] $x $vss_y
    }

    # Ring ties
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {3.0 + $pitch * $i}]
        rect metal1 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] $row_ring_y
    }

    # Strap to the bottom plate of CD
    wire 2 0.6 $vss_strap_x $vss_y $vss_strap_x 139.3

    # DEGENERATION
    # RS and RSIL share one drawn tie ring. The generators' own rings sit closer
    # to the EXTBlock than EXTB.c allows.
    dev RS rppd 45.5 5.0 w 1 l 28.8 guard 0 bar 0
    dev RSIL rsil 48.0 5.0 w 0.5 l 50 nx 8 guard 0 bar 0 vias 0

    # RSIL segments in series
    for {set k 0} {$k < 7} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [at RSIL ${end}_$k] xa ya
        lassign [at RSIL ${end}_[expr {$k + 1}]] xb yb
        wire 1 0.3 $xa $ya $xb $yb
    }
    lassign [at RS R2] xa ya
    lassign [at RSIL R2_0] xb yb
    wire 1 0.3 $xa $ya $xb $yb
    lassign [at RS R1] x y
    wire 2 0.3 $degen_drop_x 11.5 $degen_drop_x $y $x $y

    # Magic writes no EXTBlock over rppd, which LVS then misses: give it as a
    # mask hint, grown 0.18 um over the poly as Magic does for rsil.
    lassign [bbox RS] x1 y1 x2 y2
    set units_before [units]
    units microns
    property MASKHINTS_EXTBLOCK "[expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]"
    units {*}$units_before

    # Tie ring, 0.6 um clear of the EXTBlock
    lassign [bbox RSIL] x1 y1 x2 y2
    set ring_left 44.0
    set ring_right [expr {$x2 + 0.18 + 0.6}]
    set ring_bottom [expr {$y1 - 0.18 - 0.6 - 0.3}]
    set ring_top [expr {$y2 + 0.18 + 0.6}]
    rect psubdiffcont $ring_left $ring_bottom [expr {$ring_left + 0.3}] [expr {$ring_top + 0.3}]
    rect psubdiffcont $ring_right $ring_bottom [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
    rect psubdiffcont $ring_left $ring_bottom [expr {$ring_right + 0.3}] [expr {$ring_bottom + 0.3}]
    rect psubdiffcont $ring_left $ring_top [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
    lassign [at RSIL R2_7] x y
    wire 1 0.3 $x $y $x [expr {$ring_bottom + 0.15}]
    foreach x [list [expr {$ring_left + 0.15}] [expr {$ring_right + 0.15}]] {
        rect metal1 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] [expr {$ring_bottom + 0.15}]
    }

    # CD
    # The top plate reaches Metal3 through a TopMetal1 tab below CD, since the
    # bottom plate covers the whole capacitor.
    dev CD cap_cmim 0 137.8 w 36 l 36 lmax 75 wmax 75
    vias 2 5 0.7 139.0 1.3 139.6   ;# bottom plate to the vss strap
    rect metal6 16.6 132.0 20.6 139.6
    rect metal5 16.6 132.0 20.6 136.4
    vias 2 6 17.6 133.0 19.6 135.0
    wire 2 0.3 18.6 134.0 18.6 [dict get $track vbn]
    lappend taps(vbn) 18.6

    # CBH
    # Below CD, with its tab beside the CD strap
    dev CBH cap_cmim 0 91.8 w 36 l 36 lmax 75 wmax 75
    vias 2 5 0.7 93.0 1.3 93.6
    rect metal6 2.6 86.0 6.6 93.6
    rect metal5 2.6 86.0 6.6 90.4
    vias 2 6 3.6 87.0 5.6 89.0
    wire 2 0.3 4.6 88.0 4.6 [dict get $track vbn_hb]
    lappend taps(vbn_hb) 4.6

    # ENABLE, CLAMPS AND START-UP
    # PMOS hang under the vdd rail and NMOS stand on the vss rail. Their vias are
    # drawn here, because the generator's drain and gate vias break M2.b at
    # l = 0.13. Drain and source leave sideways over the ring, since the gate
    # contacts close both ends of their columns.
    set small {
        MP1 pmos 2 1 ngate vbp vdd
        MP2 pmos 2 1 vbp vbp vdd
        MPE pmos 1 0.13 vbp en vdd
        MPI pmos 1 0.13 en_n en vdd
        MSP pmos 0.15 5 start en_n vdd
        MNI nmos 0.5 0.13 en_n en vss
        MNE1 nmos 1 0.13 ngate en_n vss
        MNE2 nmos 1 0.13 vbn en_n vss
        MSD nmos 0.5 0.13 start en_n vss
        MSN nmos 4 0.5 start vbn vss
        MSI nmos 0.5 0.5 vbp start ngate
        MPB pmos 1 0.13 band_n band vdd
        MLP pmos 16 0.13 vbn band vbn_lb
        MHP pmos 16 0.13 vbn band_n vbn_hb
        MNB nmos 0.5 0.13 band_n band vss
        MLN upper 8 0.13 vbn band_n vbn_lb
        MHN upper 8 0.13 vbn band vbn_hb
        MLD upper 1 0.13 vbn_lb band vss
        MHD upper 1 0.13 vbn_hb band_n vss
        MST nmos 40 0.13 vbn band_n mref_d
        MREF1 nmos 5 0.13 mref_d vbn vss
    }
    set next_x(pmos) 44.5
    set next_x(nmos) 74.0
    set next_x(upper) 24.2

    # The band switches stand on a Metal1 rail above the pair, since the bottom row is full
    set upper_y 27.8
    rect metal1 0.7 [expr {$upper_y - 0.3}] 41.5 [expr {$upper_y + 0.3}]
    rect via1 0.8 [expr {$upper_y - 0.2}] 1.2 [expr {$upper_y + 0.2}]
    foreach {name type w l drain gate source} $small {
        if {$type eq "upper"} {
            dev $name sg13_lv_nmos $next_x(upper) 30 w $w l $l guard 1 viagate 0 viasrc 0 viadrn 0
            set rail_y $upper_y
            set toward 1
        } elseif {$type eq "pmos"} {
            # Wide PMOS hang lower, so their rings stop at the same height
            set py [expr {165 - max(0, $w - 2)}]
            dev $name sg13_lv_pmos $next_x(pmos) $py w $w l $l guard 1 viagate 0 viasrc 0 viadrn 0
            set rail_y $vdd_y
            set toward -1   ;# tracks lie below
        } else {
            dev $name sg13_lv_nmos $next_x(nmos) 5 w $w l $l guard 1 viagate 0 viasrc 0 viadrn 0
            set rail_y $vss_y
            set toward 1
        }
        lassign [bbox $name] x1 y1 x2 y2
        set centre_y [expr {($y1 + $y2) / 2.0}]
        lassign [at $name D] dx dy
        lassign [at $name S] sx sy
        lassign [at $name G] gx gy
        lassign [at $name B] bx by
        if {($gy - $centre_y) * $toward < 0} {
            set gy [expr {2 * $centre_y - $gy}]
        }

        # Narrow diffusion leaves too little Metal1 on its contacts: widen it
        # outwards and move the vias away from the gate.
        if {$w < 0.3} {
            set dx [expr {$dx - 0.06}]
            set sx [expr {$sx + 0.06}]
            rect metal1 [expr {$dx - 0.185}] [expr {$dy - 0.3}] [expr {$dx + 0.01}] [expr {$dy + 0.25}]
            rect metal1 [expr {$sx - 0.01}] [expr {$sy - 0.3}] [expr {$sx + 0.185}] [expr {$sy + 0.25}]
        }

        # Vias on drain, source and the gate contact facing the tracks. Short
        # gates leave too little Metal1 (M1.d) on both their contacts: pad them.
        foreach {px py} [list $dx $dy $sx $sy] {
            rect metal1 [expr {$px - 0.15}] [expr {$py - 0.105}] [expr {$px + 0.15}] [expr {$py + 0.105}]
            rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
            rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
        }
        foreach py [list $gy [expr {2 * $centre_y - $gy}]] {
            rect metal1 [expr {$gx - 0.25}] [expr {$py - 0.105}] [expr {$gx + 0.25}] [expr {$py + 0.105}]
        }
        rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
        rect metal2 [expr {$gx - 0.145}] [expr {$gy - 0.1}] [expr {$gx + 0.145}] [expr {$gy + 0.1}]

        set left [expr {$x1 - 0.5}]
        set right [expr {$x2 + 0.5}]
        if {$drain in {vdd vss}} {
            wire 2 0.2 $dx $dy $left $dy $left $rail_y
            if {$type eq "upper"} {
                rect via1 [expr {$left - 0.1}] [expr {$rail_y - 0.1}] [expr {$left + 0.1}] [expr {$rail_y + 0.1}]
                rect metal2 [expr {$left - 0.1}] [expr {$rail_y - 0.15}] [expr {$left + 0.1}] [expr {$rail_y + 0.15}]
            }
        } else {
            wire 2 0.2 $dx $dy $left $dy $left [dict get $track $drain]
            lappend taps($drain) $left
        }
        wire 2 0.2 $gx $gy $gx [dict get $track $gate]
        lappend taps($gate) $gx
        if {$source in {vdd vss}} {
            wire 2 0.2 $sx $sy $right $sy $right $rail_y
            if {$type eq "upper"} {
                rect via1 [expr {$right - 0.1}] [expr {$rail_y - 0.1}] [expr {$right + 0.1}] [expr {$rail_y + 0.1}]
                rect metal2 [expr {$right - 0.1}] [expr {$rail_y - 0.15}] [expr {$right + 0.1}] [expr {$rail_y + 0.15}]
            }
        } else {
            wire 2 0.2 $sx $sy $right $sy $right [dict get $track $source]
            lappend taps($source) $right
        }

        # Ring tie
        set tie_y [expr {$toward > 0 ? min($by, 2 * $centre_y - $by) : max($by, 2 * $centre_y - $by)}]
        rect metal1 [expr {$bx - 0.15}] [expr {min($tie_y, $rail_y)}] [expr {$bx + 0.15}] [expr {max($tie_y, $rail_y)}]
        set next_x($type) [expr {$x2 + 2.6}]
    }

    # TRACKS AND PINS
    foreach net {ngate vbp start vbn en_n en vbn_hb vbn_lb band band_n mref_d} {
        set y [dict get $track $net]
        foreach x $taps($net) {
            vias 2 3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
        set xa [tcl::mathfunc::min {*}$taps($net)]
        set xb [tcl::mathfunc::max {*}$taps($net)]
        if {$net in {ngate vbp start vbn vbn_hb vbn_lb band band_n}} {
            set xb 114.6
            pin $net 3 113 [expr {$y - 1}] 115 [expr {$y + 1}]
        } elseif {$net eq "en"} {
            set xa 0.4
            pin $net 3 0 [expr {$y - 1}] 2 [expr {$y + 1}]
        }
        wire 3 0.8 $xa $y $xb $y
    }
}
