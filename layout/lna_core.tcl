set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/resistance.tcl

# LEAVES
foreach leaf {lna_amp lna_bias lna_dac} {
    source $here/$leaf.tcl
    draw_$leaf
}

load lna_core

# PLACEMENT
# The amplifier runs along the bottom edge, where the coils are. Bias and DAC sit above it
# with a routing channel between them, under the Cx and Cd tiles.
proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}
place lna_amp xamp 0 0
place lna_bias xbias 0 120
place lna_dac xdac 125 120

# A labelled pin of a placed leaf, as {llx lly urx ury}
proc pinbox {inst label} {
    goto $inst/$label
    return [box values]
}

# MIM TILES
# Cx (x to vss) and Cd (vdd to vss) lie over the bias and the DAC, which use Metal3 and below
# there. Every bottom plate is vss, so the tiles also shield the leaves beneath. Tiles of one
# net abut, and their plates merge.
set cx_tiles {{0.5 111.5} {71.1 111.5} {141.7 111.5} {212.3 111.5} {38.4 182.1} {109.0 182.1}}
set cd_tiles {{181.6 183.9} {238.8 183.9} {181.6 241.1} {238.8 241.1}}
set index 0
foreach tile $cx_tiles {
    dev CX$index cap_cmim {*}$tile w 69.4 l 69.4 lmax 75 wmax 75
    incr index
}
set index 0
foreach tile $cd_tiles {
    dev CD$index cap_cmim {*}$tile w 56 l 56 lmax 75 wmax 75
    incr index
}

# Top plates of abutting tiles are joined by one TopMetal1 sheet over them, as the tiles'
# own pads would sit 1.6 um apart, under the TopMetal1 space.
rect metal6 1.3 112.3 282.1 181.3
rect metal6 39.2 181.3 178.8 252.7
rect metal6 182.4 184.7 295.2 297.5

# x: a TopMetal1 grid over the Cx tiles, fed by the amplifier's x spine
rect metal6 1.5 140 281.9 160
rect metal6 39.4 208 178.6 228
rect metal6 50 140 70 228
rect metal6 146 104 166 228

# Bottom plates: bridges across the gaps, all vss
rect metal5 179.0 190 182.5 290
rect metal5 220 181.5 280 184.5

# vdd from the Cd top plates, down through a Metal5 island outside the vss plate
foreach y {212.5 269.7} {
    rect metal6 183 [expr {$y - 10}] 299.8 [expr {$y + 10}]
    rect metal5 297.0 [expr {$y - 9}] 299.8 [expr {$y + 9}]
    rect via5 297.3 [expr {$y - 8.6}] 299.5 [expr {$y + 8.6}]
    rect via4 297.3 [expr {$y - 8.6}] 299.5 [expr {$y + 8.6}]
}

# SUPPLY
# vss: Metal4 over the leaves' bottom rails, broken at the channel, tied up into the
# tile plates and down to the amplifier's vss pins.
rect metal4 0 120 114.5 123
rect metal4 125.5 120 290 123
vias 3 4 0.5 120.5 114 122.5
vias 3 4 126 120.5 289.5 122.5
foreach span {{1 70} {72 113} {126 140} {143 211} {213 281}} {
    lassign $span x1 x2
    rect via4 $x1 120.4 $x2 122.6
}
rect metal3 143 110 149 123
rect metal3 268 110 276 123

# vdd: Metal4 from the amplifier's right vdd pin out to the right edge, up the DAC's rail
# and across the bias's top rail.
rwire vdd 4 7.5 296.05 114.75 220 114.75
rect metal4 214 104 226 118.5
rect metal4 292 111 299.8 299.8
rect metal4 0 292 299.8 299.8
lassign [pinbox xdac vdd] x1 y1 x2 y2
rect metal4 $x1 140 299.8 146
vias 3 4 [expr {$x1 + 0.3}] 140.3 [expr {$x2 - 0.3}] 145.7
vias 3 4 0.5 292.3 113 294.7

# CHANNEL BETWEEN BIAS AND DAC
# vbn, start and ngate climb on Metal4 to the top edge, where benches probe them; vbp
# crosses on Metal2. Near the top the climb moves to Metal3 under the vdd strap.
proc climb {net x1 x2 ybottom} {
    rect metal4 $x1 $ybottom $x2 288
    vias 3 4 $x1 287.2 $x2 288
    rect metal3 $x1 287.2 $x2 300
    pin $net 3 $x1 298 $x2 300
}
foreach {net x1 x2} {start 115.9 116.7 ngate 117.2 118.0 vbn 118.6 119.6 band 120.2 121.0 vbn_hb 121.5 122.3} {
    lassign [pinbox xbias $net] px1 py1 px2 py2
    set ym [expr {($py1 + $py2) / 2.0}]
    rect metal3 $px1 $py1 $x2 $py2
    vias 3 4 $x1 $py1 $x2 $py2
    if {$net eq "vbn"} {
        climb $net $x1 $x2 112.6
    } else {
        climb $net $x1 $x2 $py1
    }
}

# vbn_lb down the channel to Rb
lassign [pinbox xbias vbn_lb] px1 py1 px2 py2
rect metal3 $px1 $py1 123.6 $py2
vias 3 4 122.8 $py1 123.6 $py2
rect metal4 122.8 111.0 123.6 $py2
vias 3 4 122.8 111.0 123.6 111.8
rect metal3 122.8 109 123.6 111.8

# vbn from the amplifier and into the DAC
lassign [pinbox xamp vbn] px1 py1 px2 py2
rect metal3 $px1 $py1 $px2 113.6
rect metal3 $px1 112.6 119.6 113.6
vias 3 4 118.6 112.6 119.6 113.6
lassign [pinbox xdac vbn] px1 py1 px2 py2
rect metal3 118.6 $py1 $px2 $py2
vias 3 4 118.6 $py1 119.6 $py2

# vbp on Metal2 across the channel
lassign [pinbox xbias vbp] bx1 by1 bx2 by2
lassign [pinbox xdac vbp] dx1 dy1 dx2 dy2
rect metal3 $bx1 $by1 115.8 $by2
vias 2 3 115.0 $by1 115.8 $by2
rect metal2 115.0 $by1 123.9 $by2
rect metal2 123.1 [expr {min($by1, $dy1)}] 123.9 [expr {max($by2, $dy2)}]
rect metal2 123.1 $dy1 124.6 $dy2
vias 2 3 123.8 $dy1 124.6 $dy2
rect metal3 123.8 $dy1 $dx2 $dy2

# band_n from the bias down the channel's right edge and along the top of the amplifier to
# the clamp on g2
lassign [pinbox xbias band_n] px1 py1 px2 py2
rect metal3 $px1 $py1 124.6 $py2
vias 3 4 124.0 $py1 124.6 $py2
rect metal4 124.0 112.3 124.6 $py2
vias 2 4 124.0 112.3 124.6 112.9
lassign [pinbox xamp band_n] ax1 ay1 ax2 ay2
rect metal2 124.0 112.3 $ax2 112.9
vias 2 3 $ax1 112.3 $ax2 112.9
rect metal3 $ax1 $ay1 $ax2 112.9

# PORTS
# Every port is labelled on metal at the core's edge.
pin vss 4 0 120 2 123
pin vdd 4 297.8 112 299.8 130
lassign [pinbox xbias en] x1 y1 x2 y2
pin en 3 $x1 $y1 $x2 $y2
foreach net {trim0 trim1 trim2 trim3 atest_en atest} {
    lassign [pinbox xdac $net] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 300
    pin $net 3 $x1 298 $x2 300
}
lassign [pinbox xamp rfin] x1 y1 x2 y2
pin rfin 7 $x1 $y1 $x2 $y2
lassign [pinbox xamp rfout] x1 y1 x2 y2
rect metal7 $x1 $y1 299.8 $y2
pin rfout 7 289.8 $y1 299.8 $y2
foreach net {lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a} {
    lassign [pinbox xamp $net] x1 y1 x2 y2
    pin $net 7 $x1 0 $x2 $y2
}

# OUTPUT
select top cell
puts "core box [box values]"
gds write ../gds/lna_core.gds
write_resistance lna_core_res.spice
puts "layout written"
quit -noprompt
