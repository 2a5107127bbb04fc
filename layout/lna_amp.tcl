proc draw_lna_amp {} {
    load lna_amp

    # Via stack from level lo to hi with a pad on every level. Cuts snap to a grid and
    # can land 5 nm from their rectangle, so each via is inset to keep the enclosures
    # (0.05 um for Via1 to Via4, 0.42 um of TopMetal1 around TopVia1).
    set stack {{lo hi x1 y1 x2 y2} {
        global metal_name
        for {set k $lo} {$k <= $hi} {incr k} {
            rect [lindex $metal_name $k] $x1 $y1 $x2 $y2
        }
        for {set k $lo} {$k < $hi} {incr k} {
            set d [expr {$k == 5 ? 0.32 : ($k == 6 ? 0.0 : 0.06)}]
            rect via$k [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
        }
    }}

    # Via2 on every source and drain column of a fingered device at a 0.51 um pitch, even
    # columns onto one strap and odd ones onto the other
    set columns {{x0 fingers even odd} {
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$x0 + 0.51 * $k}]
            lassign [expr {$k % 2 == 0 ? $even : $odd}] y1 y2
            rect via2 $x $y1 [expr {$x + 0.2}] $y2
        }
    }}

    # DEVICES
    dev CIN cap_cmim 8 18 w 75 l 75 lmax 75 wmax 75
    dev CGS cap_cmim 95 8 w 7.1 l 7.1
    dev M1 sg13_lv_nmos 110 16 w 5 l 0.13 nf 54 conn_gates 1 guard 1
    # The Mref ring shares M1's right ring side, as both are copies of the same finger. The
    # band-switched Mref instance is drawn in the bias, beside its steering switch.
    dev MREF0 sg13_lv_nmos 138.56 16 w 5 l 0.13 nf 1 guard 1 viagate 0
    dev RB rppd 105 25 w 1 l 4 bar 0
    dev RD rppd 141.5 1.5 w 5 l 2.8 bar 0
    dev CC cap_cmim 170 14 w 34 l 34 lmax 75 wmax 75
    dev M2 sg13_lv_pmos 213.625 84.41 w 10 l 0.13 nf 23 conn_gates 1 guard 1
    dev RF rppd 233 80 w 4 l 12.3 bar 0
    dev COUT cap_cmim 245 55 w 26 l 26
    dev MCLAMP sg13_lv_pmos 242 86 w 5 l 0.13 nf 2 conn_gates 1 guard 1

    # INPUT
    pin rfin 7 0 45 10 55
    rect metal7 10 45 22 55
    rect via6 10 45 22 55
    pin lg_a 7 36 0 46 10
    rect metal5 36 0 46 18.5
    apply $stack 5 7 36 0 46 10

    # M1 SOURCE AND DRAIN STRAPS
    # Columns sit at 110.51 + 0.51 k. Even columns are sources, so the outer
    # diffusion is on src and d1 gets the smaller drain area.
    apply $columns 110.41 54 {16.84 18.64} {19.54 21.34}
    rect metal3 110.3 16.79 138.25 18.69
    rect metal4 110.3 16.79 138.25 18.69
    rect via3 110.36 16.85 138.19 18.63
    rect metal3 110.3 19.49 138.25 21.39
    rect metal4 110.3 19.49 138.25 21.39
    rect metal5 110.3 19.49 138.25 21.39
    rect via3 110.36 19.55 138.19 21.33
    rect via4 110.36 19.55 138.19 21.33

    # SOURCE
    rwire src 4 10 117 13.69 117 5
    pin src 7 112 0 122 10
    apply $stack 4 7 112 0 122 10
    # Cgs bottom plate
    rect metal5 103 8 112.5 10.5

    # DRAIN
    rwire d1 5 10 133 14.6 133 5
    pin d1 7 128 0 138 10
    apply $stack 5 7 128 0 138 10

    # GATE
    # Both gate straps are carried out on Metal2 plates above and below the ring and
    # joined at the left, where g1 arrives halfway between them.
    rect metal2 105.8 21.71 138.05 23.2
    rect metal2 105.8 14.98 138.05 16.47
    set ::m1_gate {fingers 54 width 5 length 0.13 plate_level 2 plate_width 1.49 plate_length 32.25}
    pin g1 7 94 0 104 10
    rwire g1 7 4 99 10 99 19.09 107 19.09
    apply $stack 2 7 105.8 17.89 108.2 20.29
    rwire g1/top 2 2.4 107 19.09 107 22.0
    rwire g1/bottom 2 2.4 107 19.09 107 16.18
    # Cgs top plate under the g1 trunk
    rect via6 97 9.3 101 15.0

    # BIAS
    # Rb runs from vbn_lb down into the top gate plate. vbn_lb passes under vbn and meets
    # the CBL tab.
    rect metal2 105.63 23.0 106.49 25.9
    rect metal2 105.56 [expr {[lindex [at RB R1] 1] - 0.22}] 106.56 48.2
    rect metal2 105.56 47.2 126.6 48.2
    wire 3 2 140.5 20.5 140.5 43.5 106.06 43.5 106.06 107
    pin vbn 3 105.06 104 107.06 110

    # CBL over the free space beside the vbn climb, its bottom plate down to the vss trunk
    dev CBL cap_cmim 107 52 w 36 l 36 lmax 75 wmax 75
    rect metal6 123.6 46.2 127.6 53.8
    rect metal5 123.6 46.2 127.6 50.6
    vias 2 6 124.6 47.2 126.6 49.2
    rect metal3 122.8 47.2 126.6 49.2
    rect metal3 122.8 47.2 123.6 110
    pin vbn_lb 3 122.8 104 123.6 110
    rect metal5 143 60 148.5 70
    rect metal4 143.5 60.5 148.5 69.5
    vias 3 5 143.6 60.6 148.4 69.4

    # Mref: drain and gate tied by Metal1 at both gate straps
    foreach cx {139.325} {
        set xd1 [expr {$cx - 0.405}]
        set xd2 [expr {$cx - 0.105}]
        rect metal1 $xd1 21.5 $xd2 21.89
        rect metal1 $xd1 16.29 $xd2 16.68
        rect via2 [expr {$cx - 0.355}] 19.54 [expr {$cx - 0.155}] 21.34
        rect via2 [expr {$cx + 0.155}] 16.84 [expr {$cx + 0.355}] 18.64
    }
    rect metal3 138.85 19.49 141.33 21.39

    # GROUND
    # Mref sources, then the shared ring, feed the vss trunk
    rect metal3 138.85 16.79 149 18.69
    apply $stack 1 3 141.6 16.85 143.6 18.65
    rect metal3 143 16.79 149 104
    pin vss 3 143 104 149 110
    # Rb and Rd rings tie into the M1 and Mref rings
    rect metal1 107.0 24.92 110.3 25.4
    rect metal1 109.9 22.1 110.3 25.4
    rect metal1 139.95 16.85 141.7 18.65
    rect metal1 141.3 6.0 141.7 16.9
    # Ground bus to the second vss pin
    rect metal2 143 99.5 276 103.5
    apply $stack 2 3 143 99.5 149 103.5
    apply $stack 2 3 268 99.5 276 103.5
    rect metal3 268 99.5 276 104
    pin vss 3 268 104 276 110

    # NODE X
    # TopMetal1 spine from the coil pin at the bottom to the Cx tiles at the top
    rect metal6 146 0 166 110
    rect metal6 146 104 166 110
    pin x 7 150 0 160 10
    rect via6 150 0 160 10
    # Rd: d1 at the bottom terminal, x at the top
    rect metal2 139.0 2.065 146.99 2.435
    apply $stack 2 5 139.0 1.5 141.0 3.0
    rect metal5 137.5 1.5 141 3.0
    rect metal2 142.13 5.345 151 5.715
    apply $stack 2 6 148 4 151 7

    # COIL RETURNS
    # Rx1 and Rx2 sit right of the x spine. Their x heads reach the spine on TopMetal1, and
    # their coil heads run to the bottom edge on TopMetal2, over the spine and the vss trunk.
    dev RX2 rsil 170 56 w 20 l 3 guard 0 bar 0 vias 0
    dev RX1 rsil 170 76 w 20 l 2 guard 0 bar 0 vias 0
    set x2_head [expr {56 + [lindex [bbox RX2] 3] - [lindex [bbox RX2] 1]}]
    set x1_head [expr {76 + [lindex [bbox RX1] 3] - [lindex [bbox RX1] 1]}]
    apply $stack 1 7 170.2 53.0 189.8 56.3
    apply $stack 1 6 170.2 [expr {$x2_head - 0.3}] 189.8 [expr {$x2_head + 2.9}]
    rect metal6 146 [expr {$x2_head - 0.3}] 189.8 [expr {$x2_head + 2.9}]
    apply $stack 1 6 170.2 73.0 189.8 76.3
    rect metal6 146 73.0 189.8 76.3
    apply $stack 1 7 170.2 [expr {$x1_head - 0.3}] 189.8 [expr {$x1_head + 2.9}]
    rwire ld2_a 7 6 165 3 165 54.5 187 54.5
    pin ld2_a 7 162 0 168 10
    rwire ld1_b 7 6 143 3 143 [expr {$x1_head + 1.3}] 187 [expr {$x1_head + 1.3}]
    pin ld1_b 7 140 0 146 10

    # COUPLING
    pin lc_b 7 172 0 182 10
    rect metal7 172 10 182 22
    rect via6 172 15.3 182 22

    # M2 SOURCE AND DRAIN STRAPS
    # Columns sit at 214.135 + 0.51 k: even ones to vdd, odd ones to d2
    apply $columns 214.035 23 {90.45 94.75} {85.25 89.55}
    rect metal3 214 85.2 226 89.6
    rect metal4 214 85.2 226 89.6
    rect via3 214.06 85.26 225.94 89.54

    # SUPPLY
    rect metal3 211.6 90.4 226 94.8
    apply $stack 1 3 211.6 86.0 213.7 90.0
    rect metal3 211.6 86.0 213.7 94.8
    rwire vdd 3 12 220 103 220 96.4
    pin vdd 3 214 104 226 110
    pin vdd 3 60 104 68 110
    wire 4 6 64 106 220 106
    apply $stack 3 4 60 104 68 109
    apply $stack 3 4 214 104 226 109

    # OUTPUT
    rwire d2 4 6 220 86.6 220 79 211 79
    apply $stack 4 7 208 76 214 82
    rwire d2 7 6 211 79 211 5
    pin d2 7 206 0 216 10
    # Rf bottom terminal and the Cout top plate
    rect metal4 222 77 243 79
    rect metal2 234.5 77 236.5 80.9
    apply $stack 2 4 234.5 77 236.5 79
    rect metal4 240 65 243 79
    apply $stack 4 6 240 65 243 71
    rect metal6 240 65 247 71
    pin rfout 7 275 64 285 74
    rect metal5 271 64 285 74
    apply $stack 5 7 275 64 285 74

    # M2 GATE
    rect metal2 214.135 95.12 231 96.6
    rect metal2 214.135 83.4 231 84.88
    rect metal2 228.5 83.4 231 96.6
    apply $stack 2 7 228.5 87.5 231 90.0
    wire 7 6 231 5 231 90
    pin g2 7 226 0 236 10
    # Cc bottom plate
    rect metal5 204 20 232 26
    apply $stack 5 7 228 20 234 26
    # Rf top terminal, and its ring to the ground bus
    rect metal2 230 93.345 234 93.715
    apply $stack 1 2 235.5 94.2 237.5 95.5
    rect metal2 235.5 94.2 237.5 103.5

    # OFF-PATH CLAMP
    # The middle column, shared by both fingers, is g2, so g2 carries the diffusion of one
    # column only. The outer columns are vdd, fed from M2's supply strap.
    rect via2 242.92 86.9 243.12 88.6
    rect metal3 228.5 87.6 243.3 88.6
    rect via2 242.41 89.4 242.61 91.2
    rect via2 243.43 89.4 243.63 91.2
    rect metal3 226 90.4 243.75 91.3
    rect metal3 242.3 89.3 243.75 91.3
    # Ring tie to vdd
    apply $stack 1 3 241.3 90.4 242.08 91.9
    # Gate from the top gate bar up to the band_n pin
    rect metal2 242.665 91.665 243.375 97.6
    vias 2 3 242.72 97.0 243.32 97.6
    rect metal3 242.72 97.0 243.32 110
    pin band_n 3 242.72 104 243.32 110
}
