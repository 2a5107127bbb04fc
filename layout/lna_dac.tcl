proc draw_lna_dac {} {
    load lna_dac

    set width 80.0
    set height 60.5

    # Tie strip along a rectangle 0.4 um tall: diffusion, a contact row and Metal1
    set tie {{kind x1 y1 x2 y2} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect ${kind}diff $x1 $y1 $x2 $y2
        rect ${kind}diffcont [expr {$x1 + 0.12}] [expr {$ym - 0.1}] [expr {$x2 - 0.12}] [expr {$ym + 0.1}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$ym - 0.15}] [expr {$x2 - 0.05}] [expr {$ym + 0.15}]
    }}

    # Metal1 to Metal3 stack over a small pad
    set stack {{x1 y1 x2 y2} {
        rect via1 $x1 $y1 $x2 $y2
        rect via2 $x1 $y1 $x2 $y2
    }}

    # RAILS
    pin vss 3 0 0 $width 3
    pin vdd 3 [expr {$width - 3}] 3.6 $width $height     ;# stops clear of the vss rail

    # UNIT ARRAY
    # Grid of 3 rows by 9 columns about MU0, bottom row first. Every bit and the
    # base units share the centre; MB needs one odd triple, mirrored by the three
    # inner dummies.
    set grid {
        {MU2 MB  MB  MU3 MU1 MU3 D   MB  MU3}
        {D   MU3 MB  MU2 MU0 MU2 MB  MU3 MB}
        {MU3 MB  MB  MU3 MU1 MU3 D   MB  MU2}
    }
    set ax 7.0
    set ay 8.0
    set pitch 2.6
    set rowpitch 5.4
    set lanes {1.55 0.95 0.31}          ;# track offset of rows 0, 1, 2 above their own row

    rect nwell [expr {$ax - 1.0}] 6.6 [expr {$ax + 11 * $pitch + 0.5}] 24.6
    apply $tie nsub [expr {$ax - 0.5}] 6.9 [expr {$ax + 11 * $pitch + 0.2}] 7.3
    apply $tie nsub [expr {$ax - 0.5}] 23.9 [expr {$ax + 11 * $pitch + 0.2}] 24.3

    set count [dict create MU0 0 MU1 0 MU2 0 MU3 0 MB 0 D 0]
    set tracks {}
    for {set r 0} {$r < 3} {incr r} {
        set uy [expr {$ay + $r * $rowpitch}]
        set row [concat D [lindex $grid $r] D]
        for {set c 0} {$c < 11} {incr c} {
            set kind [lindex $row $c]
            set ux [expr {$ax + $c * $pitch}]
            set k [dict get $count $kind]
            dict incr count $kind

            if {$kind eq "D"} {
                # Dummy: gate contacted at the bottom so the row's vbp line passes over it
                dev D_$r$c sg13_lv_pmos $ux $uy w 4 l 1 nf 1 guard 0 viagate 0 topc 0 botc 1
                rect metal1 [expr {$ux + 1.5}] [expr {$uy + 0.07}] [expr {$ux + 1.99}] [expr {$uy + 0.5}]
                rect metal2 [expr {$ux + 0.36}] [expr {$uy - 0.53}] [expr {$ux + 0.56}] [expr {$uy + 0.4}]
                rect metal2 [expr {$ux + 1.74}] [expr {$uy - 0.53}] [expr {$ux + 1.94}] [expr {$uy + 0.4}]
                continue
            }

            dev ${kind}_$k sg13_lv_pmos $ux $uy w 4 l 1 nf 1 guard 0 viagate 0 viadrn 0 topc 1 botc 1
            rect metal2 [expr {$ux + 1.74}] [expr {$uy - 0.53}] [expr {$ux + 1.94}] [expr {$uy + 0.4}]
            apply $stack [expr {$ux + 0.31}] [expr {$uy + 3.75}] [expr {$ux + 0.61}] [expr {$uy + 4.25}]

            # Drain track: jog out of the column of drains above, then rise to the channel
            set lane [expr {$ux + [lindex $lanes $r]}]
            if {$r < 2} {
                rect metal3 [expr {$ux + 0.31}] [expr {$uy + 3.75}] [expr {$ux + 0.61}] [expr {$uy + 5.05}]
                rect metal3 [expr {$ux + 0.31}] [expr {$uy + 4.75}] [expr {$lane + 0.3}] [expr {$uy + 5.05}]
                set start [expr {$uy + 4.75}]
            } else {
                set start [expr {$uy + 3.75}]
            }
            if {$kind eq "MB"} {
                set net vbn
            } else {
                set net "drain[string index $kind 2]\[$k\]"
            }
            lappend tracks [list $net $lane $start]
        }

        # vdd bus under the row, vbp line over it
        rect metal2 [expr {$ax + 0.2}] [expr {$uy - 0.53}] [expr {$ax + 11 * $pitch + 1.9}] [expr {$uy - 0.15}]
        rect metal1 [expr {$ax - 1.2}] [expr {$uy + 4.51}] [expr {$ax + 9 * $pitch + 1.63}] [expr {$uy + 4.67}]
    }

    # vbp spine and pin
    rect metal1 [expr {$ax - 1.2}] [expr {$ay + 4.51}] [expr {$ax - 0.9}] [expr {$ay + 2 * $rowpitch + 4.67}]
    rect metal1 [expr {$ax - 1.5}] 15.4 [expr {$ax - 0.9}] 16.0
    apply $stack [expr {$ax - 1.5}] 15.4 [expr {$ax - 0.9}] 16.0
    rect metal3 0 15.4 [expr {$ax - 0.9}] 16.0
    pin vbp 3 0 14.7 2 16.7

    # Array vdd: spine beside the array, bottom line to the rail
    set spine [expr {$ax + 11 * $pitch + 1.3}]
    rect metal2 $spine 5.3 [expr {$spine + 0.6}] 24.3
    foreach y {6.95 23.95} {
        rect metal1 [expr {$ax + 11 * $pitch}] $y [expr {$spine + 0.6}] [expr {$y + 0.3}]
        rect via1 $spine $y [expr {$spine + 0.6}] [expr {$y + 0.3}]
    }
    rect metal2 $spine 5.3 [expr {$width - 0.5}] 5.9
    rect via2 [expr {$width - 2.7}] 5.3 [expr {$width - 0.5}] 5.9

    # SWITCHES
    # One gate landing ahead of each bit's switches; source tracks rise to the channel.
    set sy 19.0
    set x 39.0
    set switches {}
    set landings {}
    foreach bit {0 1 2 3} {
        lappend landings $x
        set x [expr {$x + 1.4}]
        for {set i 0} {$i < (1 << $bit)} {incr i} {
            dev MS${bit}_$i sg13_lv_pmos $x $sy w 4 l 0.13 nf 1 guard 0 viagate 0 viasrc 0 topc 1 botc 0
            rect metal2 [expr {$x + 0.36}] [expr {$sy - 0.55}] [expr {$x + 0.56}] [expr {$sy + 0.34}]
            apply $stack [expr {$x + 0.82}] [expr {$sy + 3.55}] [expr {$x + 1.12}] [expr {$sy + 4.05}]
            lappend switches [list "drain$bit\[$i\]" [expr {$x + 0.82}] [expr {$sy + 3.55}]]
            set x [expr {$x + 2.0}]
        }
        set land [lindex $landings end]
        rect metal1 $land [expr {$sy + 4.23}] [expr {$land + 0.6}] [expr {$sy + 4.83}]
        rect metal1 $land [expr {$sy + 4.45}] [expr {$x - 2.0 + 0.845}] [expr {$sy + 4.61}]
        apply $stack $land [expr {$sy + 4.23}] [expr {$land + 0.6}] [expr {$sy + 4.83}]
    }
    set right [expr {$x + 1.0}]

    rect nwell 38.2 [expr {$sy - 1.6}] [expr {$right - 0.7}] [expr {$sy + 4.9}]
    apply $tie nsub 38.5 [expr {$sy - 1.3}] [expr {$right - 1.0}] [expr {$sy - 0.9}]
    rect metal1 [expr {$right - 1.3}] [expr {$sy - 1.25}] [expr {$width - 0.5}] [expr {$sy - 0.95}]
    rect metal1 [expr {$width - 2.7}] [expr {$sy - 1.4}] [expr {$width - 0.5}] [expr {$sy - 0.8}]
    apply $stack [expr {$width - 2.7}] [expr {$sy - 1.4}] [expr {$width - 0.5}] [expr {$sy - 0.8}]

    # vbn bus under the switches, riser to the channel
    rect metal2 39.8 [expr {$sy - 0.55}] [expr {$right + 0.6}] [expr {$sy - 0.15}]
    rect via2 $right [expr {$sy - 0.55}] [expr {$right + 0.6}] [expr {$sy - 0.15}]

    # CHANNEL
    # One Metal2 row per net, vbn lowest: array tracks rise to it, switch tracks drop from it.
    set base 25.35
    rect metal2 4.2 [expr {$base - 0.15}] [expr {$right + 0.6}] [expr {$base + 0.15}]
    rect metal3 $right [expr {$sy - 0.55}] [expr {$right + 0.6}] [expr {$base + 0.15}]
    rect via2 $right [expr {$base - 0.15}] [expr {$right + 0.6}] [expr {$base + 0.15}]
    rect via2 4.2 [expr {$base - 0.15}] 4.8 [expr {$base + 0.15}]
    rect metal3 0 [expr {$base - 0.15}] 4.8 [expr {$base + 0.15}]
    pin vbn 3 0 [expr {$base - 1.0}] 2 [expr {$base + 1.0}]

    set level [dict create vbn 0]
    set n 1
    foreach s $switches {
        lassign $s net sx sbottom
        set yc [expr {$base + 0.7 * $n}]
        dict set level $net $n
        rect metal3 $sx $sbottom [expr {$sx + 0.3}] [expr {$yc + 0.15}]
        rect via2 $sx [expr {$yc - 0.15}] [expr {$sx + 0.3}] [expr {$yc + 0.15}]
        incr n
    }
    foreach t $tracks {
        lassign $t net tx tbottom
        set yc [expr {$base + 0.7 * [dict get $level $net]}]
        rect metal3 $tx $tbottom [expr {$tx + 0.3}] [expr {$yc + 0.15}]
        rect via2 $tx [expr {$yc - 0.15}] [expr {$tx + 0.3}] [expr {$yc + 0.15}]
        if {$net ne "vbn"} {
            set sx [lindex [lsearch -exact -inline -index 0 $switches $net] 1]
            rect metal2 $tx [expr {$yc - 0.15}] [expr {$sx + 0.3}] [expr {$yc + 0.15}]
        }
    }

    # INVERTERS AND MUX
    set yb 37.5
    set yt [expr {$yb + 20.0}]
    apply $tie psub 2.8 [expr {$yb - 0.2}] [expr {$right + 0.9}] [expr {$yb + 0.2}]
    rect nwell 12.0 [expr {$yb + 2.3}] [expr {$width - 3.0}] [expr {$yt + 0.5}]
    apply $tie nsub 12.3 [expr {$yt - 0.2}] [expr {$width - 3.3}] [expr {$yt + 0.2}]
    rect metal1 [expr {$width - 3.6}] [expr {$yt - 0.15}] [expr {$width - 0.5}] [expr {$yt + 0.15}]
    rect metal1 [expr {$width - 2.7}] [expr {$yt - 0.3}] [expr {$width - 0.5}] [expr {$yt + 0.3}]
    apply $stack [expr {$width - 2.7}] [expr {$yt - 0.3}] [expr {$width - 0.5}] [expr {$yt + 0.3}]

    # vss spine down to the rail
    rect metal2 2.8 0.5 3.8 [expr {$yb + 0.15}]
    rect via2 2.8 0.5 3.8 2.5
    rect via1 2.8 [expr {$yb - 0.15}] 3.8 [expr {$yb + 0.15}]

    # Inverter: nmos over the substrate tie, pmos above, input pad right, output pad left
    set inverter {{name ix yb yt} {
        set yp [expr {$yb + 2.4}]
        dev ${name}_n sg13_lv_nmos [expr {$ix + 0.31}] [expr {$yb + 0.7}] w 0.5 l 0.13 nf 1 guard 0 viagate 0 viasrc 0 topc 1 botc 0
        dev ${name}_p sg13_lv_pmos $ix $yp w 1 l 0.13 nf 1 guard 0 viagate 0 viasrc 0 topc 0 botc 1
        rect metal1 [expr {$ix + 0.84}] [expr {$yb + 0.1}] [expr {$ix + 1.1}] [expr {$yb + 1.31}]
        rect metal1 [expr {$ix + 0.84}] [expr {$yp + 1.0}] [expr {$ix + 1.1}] [expr {$yt}]
        rect metal1 [expr {$ix + 0.585}] [expr {$yb + 1.52}] [expr {$ix + 0.845}] [expr {$yp + 0.23}]
        rect metal1 [expr {$ix + 0.585}] [expr {$yb + 1.95}] [expr {$ix + 1.9}] [expr {$yb + 2.15}]
        rect metal1 [expr {$ix + 1.3}] [expr {$yb + 1.75}] [expr {$ix + 1.9}] [expr {$yb + 2.35}]
        rect via1 [expr {$ix + 1.3}] [expr {$yb + 1.75}] [expr {$ix + 1.9}] [expr {$yb + 2.35}]
        rect via2 [expr {$ix + 1.3}] [expr {$yb + 1.75}] [expr {$ix + 1.9}] [expr {$yb + 2.35}]
        rect metal2 [expr {$ix + 0.36}] [expr {$yb + 0.91}] [expr {$ix + 0.56}] [expr {$yp + 1.34}]
        rect metal2 [expr {$ix + 0.31}] [expr {$yb + 1.75}] [expr {$ix + 0.61}] [expr {$yb + 2.25}]
        rect via2 [expr {$ix + 0.31}] [expr {$yb + 1.75}] [expr {$ix + 0.61}] [expr {$yb + 2.25}]
    }}

    # Trim inverters over their landings, outputs straight down
    foreach bit {0 1 2 3} land $landings {
        set ix [expr {$land - 0.31}]
        apply $inverter INV$bit $ix $yb $yt
        rect metal3 $land [expr {$sy + 4.23}] [expr {$land + 0.3}] [expr {$yb + 2.25}]
        rect metal3 [expr {$ix + 1.3}] [expr {$yb + 1.75}] [expr {$ix + 1.9}] $height
        pin trim$bit 3 [expr {$ix + 0.6}] [expr {$height - 2}] [expr {$ix + 2.6}] $height
    }

    # Transmission gate: MTN over the substrate tie, MTP in the top well
    set xn 10.0
    set xp 12.5
    set im 16.0
    dev MTN sg13_lv_nmos $xn [expr {$yb + 1.2}] w 8 l 0.13 nf 1 guard 0 viagate 0 viasrc 0 topc 0 botc 1
    dev MTP sg13_lv_pmos $xp [expr {$yb + 2.4}] w 16 l 0.13 nf 1 guard 0 viagate 0 viasrc 0 topc 1 botc 0
    apply $inverter INVM $im $yb $yt

    # atest_en to the inverter and under MTP to the MTN gate
    rect metal1 [expr {$xn + 1.0}] [expr {$yb + 1.95}] [expr {$im + 0.845}] [expr {$yb + 2.15}]
    rect metal1 [expr {$xn + 1.0}] [expr {$yb + 1.27}] [expr {$xn + 1.2}] [expr {$yb + 2.15}]
    rect metal1 [expr {$xn + 0.275}] [expr {$yb + 1.27}] [expr {$xn + 1.2}] [expr {$yb + 1.43}]
    rect metal3 [expr {$im + 1.3}] [expr {$yb + 1.75}] [expr {$im + 1.9}] $height
    pin atest_en 3 [expr {$im + 0.6}] [expr {$height - 2}] [expr {$im + 2.6}] $height

    # atest_en_n up the inverter's output and over to the MTP gate
    set yg [expr {$yb + 2.4 + 16.6}]
    rect metal2 [expr {$im + 0.36}] [expr {$yb + 3.7}] [expr {$im + 0.56}] [expr {$yg + 0.3}]
    rect metal1 [expr {$xp + 0.465}] [expr {$yg - 0.15}] [expr {$xp + 0.965}] [expr {$yg + 0.35}]
    rect metal2 [expr {$xp + 0.565}] $yg [expr {$im + 0.56}] [expr {$yg + 0.3}]
    rect via1 [expr {$xp + 0.565}] $yg [expr {$xp + 0.865}] [expr {$yg + 0.3}]

    # atest: MTN source side to MTP drain side, then up to the pin
    set ya [expr {$yb + 5.2}]
    rect metal2 [expr {$xn + 0.53}] $ya [expr {$xp + 0.56}] [expr {$ya + 0.4}]
    rect via1 [expr {$xn + 0.53}] $ya [expr {$xn + 0.79}] [expr {$ya + 0.4}]
    set yv [expr {$yb + 2.4 + 15.4}]
    rect metal2 [expr {$xp + 0.31}] $yv [expr {$xp + 0.61}] [expr {$yv + 0.5}]
    rect via2 [expr {$xp + 0.31}] $yv [expr {$xp + 0.61}] [expr {$yv + 0.5}]
    rect metal3 [expr {$xp + 0.31}] $yv [expr {$xp + 0.61}] $height
    pin atest 3 [expr {$xp - 0.54}] [expr {$height - 2}] [expr {$xp + 1.46}] $height

    # vbn riser from the channel to both source sides
    set yr [expr {$yb + 3.0}]
    rect metal3 7.5 [expr {$base - 0.15}] 7.9 [expr {$yr + 0.5}]
    rect via2 7.5 [expr {$base - 0.15}] 7.9 [expr {$base + 0.15}]
    rect metal3 7.5 $yr [expr {$xp + 1.12}] [expr {$yr + 0.5}]
    rect metal2 $xn $yr [expr {$xn + 0.3}] [expr {$yr + 0.5}]
    rect via2 $xn $yr [expr {$xn + 0.3}] [expr {$yr + 0.5}]
    apply $stack [expr {$xp + 0.82}] $yr [expr {$xp + 1.12}] [expr {$yr + 0.5}]
}
