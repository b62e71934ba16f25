# ================================================================================================
# sampler_quad.tcl: Magic layout of the four-sampler quad
# ================================================================================================

# ------------------------------------------------------------------------------ devices and sizes
# One sampler, as in cells/sampler.sch. A device is drawn as ng x m fingers of w/ng each; the odd
# contacts of a finger row carry d, the even ones (the outer two among them) carry s.
#         name    type  d      g      s      w      l      ng   m
set devices {
          XM0     n     tail   clk    vss    8.0    0.13   4    1
          XM1     n     dip    inp    tail   6.0    0.13   4    1
          XM2     n     din    inn    tail   6.0    0.13   4    1
          XM3     n     rp     rn     dip    3.0    0.13   4    1
          XM4     n     rn     rp     din    3.0    0.13   4    1
          XM5     p     rp     rn     vdd    0.45   0.13   1    1
          XM6     p     rn     rp     vdd    0.45   0.13   1    1
          XM7     p     rp     clk    vdd    1.2    0.13   2    1
          XMLp    p     rp     vbp    vdd    0.6    0.5    1    4
          XMLn    p     rn     vbp    vdd    0.6    0.5    1    4
          XM8     p     rn     clk    vdd    1.2    0.13   2    1
          XM9     p     dip    clk    vdd    0.6    0.13   1    1
          XM10    p     din    clk    vdd    0.6    0.13   1    1
          XMI1    p     sp     rp     vdd    3.0    0.13   2    1
          XMI2    n     sp     rp     vss    0.6    0.13   1    1
          XMI3    p     sn     rn     vdd    3.0    0.13   2    1
          XMI4    n     sn     rn     vss    0.6    0.13   1    1
          XMJ1    p     spb    sp     vdd    0.6    0.13   1    1
          XMJ2    n     spb    sp     vss    2.4    0.13   2    1
          XMJ3    p     snb    sn     vdd    0.6    0.13   1    1
          XMJ4    n     snb    sn     vss    2.4    0.13   2    1
          XMQP    p     q      spb    vdd    4.0    0.13   2    1
          XMQN    n     q      sn     vss    1.6    0.13   1    1
          XMQBP   p     qb     snb    vdd    4.0    0.13   2    1
          XMQBN   n     qb     sp     vss    1.6    0.13   1    1
          XMK1    p     q      qb     vdd    0.15   0.5    1    1
          XMK2    n     q      qb     vss    0.15   0.5    1    1
          XMK3    p     qb     q      vdd    0.15   0.5    1    1
          XMK4    n     qb     q      vss    0.15   0.5    1    1
          XMSp0   p     dip    trb0   yp0    0.15   0.18   1    1
          XMSp1   p     dip    trb1   yp1    0.15   0.13   1    1
          XMSp2   p     dip    trb2   yp2    0.3    0.13   1    1
          XMSp3   p     dip    trb3   yp3    0.6    0.13   1    1
          XMSp4   p     dip    trb4   yp4    1.2    0.13   2    1
          XMSp5   p     dip    trb5   yp5    2.4    0.13   4    1
          XMSn0   p     din    trb0   yn0    0.15   0.18   1    1
          XMSn1   p     din    trb1   yn1    0.15   0.13   1    1
          XMSn2   p     din    trb2   yn2    0.3    0.13   1    1
          XMSn3   p     din    trb3   yn3    0.6    0.13   1    1
          XMSn4   p     din    trb4   yn4    1.2    0.13   2    1
          XMSn5   p     din    trb5   yn5    2.4    0.13   4    1
          XMUp0   p     yp0    vgp    vdd    0.6    0.5    1    1
          XMUp1   p     yp1    vgp    vdd    0.6    0.5    1    2
          XMUp2   p     yp2    vgp    vdd    0.6    0.5    1    4
          XMUp3   p     yp3    vgp    vdd    0.6    0.5    1    8
          XMUp4   p     yp4    vgp    vdd    0.6    0.5    1    16
          XMUp5   p     yp5    vgp    vdd    0.6    0.5    1    32
          XMUn0   p     yn0    vgn    vdd    0.6    0.5    1    1
          XMUn1   p     yn1    vgn    vdd    0.6    0.5    1    2
          XMUn2   p     yn2    vgn    vdd    0.6    0.5    1    4
          XMUn3   p     yn3    vgn    vdd    0.6    0.5    1    8
          XMUn4   p     yn4    vgn    vdd    0.6    0.5    1    16
          XMUn5   p     yn5    vgn    vdd    0.6    0.5    1    32
          XMT0p   p     trb0   tr0    vdd    0.3    0.13   1    1
          XMT0n   n     trb0   tr0    vss    0.15   0.13   1    1
          XMT1p   p     trb1   tr1    vdd    0.3    0.13   1    1
          XMT1n   n     trb1   tr1    vss    0.15   0.13   1    1
          XMT2p   p     trb2   tr2    vdd    0.3    0.13   1    1
          XMT2n   n     trb2   tr2    vss    0.15   0.13   1    1
          XMT3p   p     trb3   tr3    vdd    0.3    0.13   1    1
          XMT3n   n     trb3   tr3    vss    0.15   0.13   1    1
          XMT4p   p     trb4   tr4    vdd    0.6    0.13   1    1
          XMT4n   n     trb4   tr4    vss    0.3    0.13   1    1
          XMT5p   p     trb5   tr5    vdd    1.2    0.13   1    1
          XMT5n   n     trb5   tr5    vss    0.6    0.13   1    1
          XMV1    p     s6b    tr6    vdd    0.3    0.13   1    1
          XMV2    n     s6b    tr6    vss    0.15   0.13   1    1
          XMXpn   n     vbp    s6b    vgp    0.3    0.13   1    1
          XMXpp   p     vgp    tr6    vbp    0.3    0.13   1    1
          XMXpu   p     vgp    s6b    vdd    0.3    0.13   1    1
          XMXnn   n     vbp    tr6    vgn    0.3    0.13   1    1
          XMXnp   p     vgn    s6b    vbp    0.3    0.13   1    1
          XMXnu   p     vgn    tr6    vdd    0.3    0.13   1    1
          XMBD    p     vbp    vbp    vdd    0.6    0.5    1    2
          XRB     r     vbp    -      vss    0.5    90     1    1
          XCB     c     vbp    -      vdd    10     10     1    1
          XCGP    c     vgp    -      vdd    10     10     1    1
          XCGN    c     vgn    -      vdd    10     10     1    1
}

# Arrays of equal units and the bias diode are drawn as fewer fingers of 1.2 um, of the same
# total width and length, so that units and diode keep one geometry and their ratio (the single
# unit of bit 0 stays 0.6 um). Netgen merges parallel devices before it compares.
#         name    fingers
set drawn {
          XMBD    1
          XMUp1   1
          XMUp2   2
          XMUp3   4
          XMUp4   8
          XMUp5   16
          XMUn1   1
          XMUn2   2
          XMUn3   4
          XMUn4   8
          XMUn5   16
}

# ------------------------------------------------------------------------------------- floorplan
# The core (input pair, tail, latch, reset, latch bias, rp/rn inverters and trim switches) is drawn
# below as shared-diffusion strips in the middle of the NMOS and band rows. The rest stands in three
# rows, each listed from the core outward: a pair draws its right device as the left one's mirror
# image, a single name sits on the left only, a trailing ! swaps the contacts' nets, and >NAME
# starts the next device no nearer the centre than NAME's outer edge. Abutting contacts on one net
# are joined in metal 1.
set nmos_row {
    {XMJ2 XMJ4}  {XMQBN XMQN}  {XMK2 XMK4}  XRB  >XMBD  XMXpn  XMXnn  XMV2  XMT5n  XMT4n  XMT3n
    XMT2n  XMT1n  XMT0n
}
set band_row {
    {XMJ1 XMJ3}  {XMQP XMQBP}  {XMK1 XMK3}
}
set trim_centre {slot 0}
set trim_row {
    >CORE  {XMUp0 XMUn0}  {XMUp1 XMUn1}  {XMUp2 XMUn2}  {XMUp3 XMUn3}  {XMUp4 XMUn4}  {XMUp5 XMUn5}
    XMBD  XMXnu  XMXnp  XMXpp  XMXpu  XMV1  XMT5p  XMT4p  XMT3p  XMT2p  XMT1p  XMT0p
}
set res_folds   2
set caps_left   {XCGP XCB}
set caps_right  {XCGN}

# Tracks (M3) from the bottom up, in three channels: under the NMOS row, between it and the band,
# and above the band. Nets on one track must not meet in x. vbp, steady, lies between the inputs.
# The core channel holds the output stage's nets at 0.92 um; the core's own rp and rn lines run on
# metal 2 between its first tracks. The clock comes from the left edge on the top trim track and
# drops on metal 4 at the centre; vbp drops on both sides of it. The clock's trim track has a vss
# shield beside it: next to vgn the clock pulled the negative trim range to -115 mV, and next to
# bit 5's switch gate it made code 32 read 13 mV under code 31 (doc/notes/sampler_quad-trim-clock.md).
set back_tracks {
    inp  vbp  inn
}
set core_tracks {
    q  {sp snb}  {spb sn}  qb  clk
}
set trim_tracks {
    trb0  trb1  trb2  trb3  trb4  tr6  s6b  vbp  {tr0 yp0 yn0}  {tr1 yp1 yn1}  {tr2 yp2 yn2}
    {tr3 yp3 yn3}  {tr4 yp4 yn4}  {tr5 yp5 yn5}  vgp  vgn  trb5  vss  clk
}
set pitches     {back 0.92 core 0.92 trim 0.46}
set pins_left   {clk tr0 tr1 tr2 tr3 tr4 tr5 tr6}
set pins_inner  {q qb}
set spine       {inp -3.0 inn 3.0}
set feeds       {clk 0 vbp -1.3 vbp 1.3}

# ----------------------------------------------------------------------------------------- rules
set gap       0.70   ;# diffusion to diffusion across a gate via column
set rail      0.50   ;# supply rail height (M1 over the tap)
set grid      0.005

# ------------------------------------------------------------------------------------ procedures
proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# the cell's bounding box, then each layer's in it ({} where it has none)
proc measure {cell layers} {
    load $cell
    select top cell
    set result [list [box values]]
    foreach layer $layers {
        select top cell
        select area $layer
        set b [select bbox]
        if {[lindex $b 2] - [lindex $b 0] < 0.01} { set b {} }
        lappend result $b
        select clear
    }
    return $result
}

proc device {name} { return [dict get $::table $name] }

# the channel that holds a net: back, core, trim, or none for a supply
proc channel {net} {
    foreach which {back core trim} {
        foreach track [set ::${which}_tracks] { if {$net in $track} { return $which } }
    }
    return none
}

# A device (or one finger group of it) in a row: the generated cell and its geometry, relative to
# the cell's origin. Its gate contact faces the channel that holds the gate's net.
proc generate {element side row} {
    regexp {^([^:!]+)(?::(\d+)/(\d+))?(!?)$} $element -> name part parts flip
    if {$parts eq ""} { set parts 1 }
    lassign [device $name] type d g s w l ng m
    if {$type eq "r"} {
        set length [expr {double($l) / $::res_folds}]
        set cell [magic::gencell_makecell sg13g2::rppd w $w l $length guard 0 bar 0 vias 0 doports 0]
        lassign [measure $cell {}] bbox
        return [dict create name $name type r d $d s $s cell $cell head [expr {$length / 2.0 + 0.2}] \
            width [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    }
    set fingers [expr {$ng * $m / $parts}]
    set wf      [snap [expr {double($w) / $ng}]]
    if {[dict exists $::drawn $name]} {
        set fingers [dict get $::drawn $name]
        set wf      [snap [expr {double($w) * $m / $fingers}]]
    }
    set facing  [dict get {nmos {back down core up trim up} band {back down core down trim up} trim {back down core down trim down}} $row [channel $g]]
    # The generator's even contacts are its drains; s goes on the even ones unless flipped, and the
    # mirror image of an odd finger count swaps them again. Contacts strapped to a rail get no via,
    # and a narrow finger with a long gate gets its gate contact further out, clear of the dog-bone
    # contacts' metal.
    set s_even  [expr {($flip eq "") != ($side eq "right" && $fingers % 2)}]
    set options [list w $wf l $l nf $fingers m 1 conn_gates 1 viagate 0 guard 0 doports 0]
    if {$s in {vdd vss}} { lappend options [expr {$s_even ? "viadrn" : "viasrc"}] 0 }
    if {$wf < 0.3 && $l >= 0.3} { lappend options gate_to_polycont 0.3 }
    lappend options topc [expr {$facing eq "up"}] botc [expr {$facing eq "down"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos {*}$options]
    lassign [measure $cell [list ${type}dc pc via1 ${type}diff]] bbox cbox pbox vbox dbox
    # diffusion extent in y includes dog-bone contact pads; the gate bar is lifted clear of them
    set ylo [expr {min([lindex $dbox 1], [lindex $cbox 1] - 0.07)}]
    set yhi [expr {max([lindex $dbox 3], [lindex $cbox 3] + 0.07)}]
    set yg  [expr {([lindex $pbox 1] + [lindex $pbox 3]) / 2.0}]
    if {$facing eq "up"} {
        set yb   [expr {max($yg, [lindex $cbox 3] + 0.31)}]
        set low  [expr {min($ylo, [lindex $cbox 1] - 0.4, [lindex $vbox 1] - 0.6)}]
        set high [expr {$yb + 0.105}]
    } else {
        set yb   [expr {min($yg, [lindex $cbox 1] - 0.31)}]
        set low  [expr {min($yb - 0.6, [lindex $vbox 1] - 0.6)}]
        set high [expr {max($yhi, [lindex $cbox 3] + 0.4)}]
    }
    return [dict create name $name type $type d $d g $g s $s wf $wf fingers $fingers cell $cell \
        cbox $cbox pbox $pbox vbox $vbox ylo $ylo yhi $yhi yg $yg yb $yb low $low high $high \
        facing $facing s_on_even [expr {$flip eq "" ? 1 : 0}] \
        width [expr {[lindex $cbox 2] - [lindex $cbox 0] + 0.14}]]
}

# ------------------------------------------------------------------------------ row placement
# Left half from the centre out, the right half its mirror image. Each placed element: geometry,
# left diffusion edge, side (left, right, or both for the centre device).
proc place_row {row centre list} {
    set placed {}
    if {[lindex $centre 0] eq "slot"} {
        set half [expr {[lindex $centre 1] / 2.0}]
    } else {
        set geometry [generate $centre both $row]
        set half [expr {[dict get $geometry width] / 2.0}]
        lappend placed [list $geometry [expr {-$half}] both]
    }
    set edge [expr {-$half}]
    foreach entry $list {
        if {[string index $entry 0] eq ">"} {
            set edge [expr {min($edge, [dict get $::outer [string range $entry 1 end]] + $::gap)}]
            continue
        }
        lassign $entry left right
        set flip     [expr {[string index $left end] eq "!" ? "!" : ""}]
        set geometry [generate $left left $row]
        set width    [dict get $geometry width]
        set space    [expr {$::gap + ([dict get $geometry type] eq "r" ? 0.6 : 0)}]
        set x        [snap [expr {$edge - $space - $width}]]
        lappend placed [list $geometry $x left]
        dict set ::outer [dict get $geometry name] [expr {$x + $width}]
        if {$right ne ""} {
            lappend placed [list [generate [string trimright $right !]$flip right $row] [expr {-$x - $width}] right]
        }
        set edge $x
    }
    return $placed
}

# a pin: net, x, the y range of its metal 2 at the device, the device
proc pin {net x y0 y1 device} { dict lappend ::pins $net [list [snap $x] $y0 $y1 $device] }

# A MOS finger group: the cell, contacts to a rail or a pin, gate bar and via column(s)
proc draw_mos {geometry x side baseline row} {
    dict with geometry {}
    dict set ::rowof $name $row
    dict set ::facingof $name $facing
    set ox [expr {$x - [lindex $cbox 0] + 0.07}]
    set oy [expr {$type eq "n" ? $baseline - $yhi : $baseline - $ylo}]
    getcell $cell child 0 0 parent $ox $oy

    # Source and drain contacts; a rail contact on the gate's side would cross the gate bar.
    set dx [expr {([lindex $cbox 2] - [lindex $cbox 0] - 0.16) / $fingers}]
    lassign [list [expr {$oy + [lindex $cbox 1]}] [expr {$oy + [lindex $cbox 3]}]] cy0 cy1
    lassign [list [expr {$oy + [lindex $vbox 1]}] [expr {$oy + [lindex $vbox 3]}]] vy0 vy1
    set ends {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx  [snap [expr {$ox + [lindex $cbox 0] + 0.08 + $j * $dx}]]
        set k   [expr {$side eq "right" ? $fingers - $j : $j}]
        set net [expr {($k % 2 == 0) == $s_on_even ? $s : $d}]
        if {$j == 0 || $j == $fingers} { lappend ends $cx $net }
        if {($net eq "vss" && $facing eq "down") || ($net eq "vdd" && $facing eq "up")} {
            error "$name: a $net contact on the gate's side"
        } elseif {$net eq "vss"} {
            rect m1 [expr {$cx - 0.13}] [expr {$::rail - 0.1}] [expr {$cx + 0.13}] $cy1
        } elseif {$net eq "vdd"} {
            rect m1 [expr {$cx - 0.13}] $cy0 [expr {$cx + 0.13}] [expr {$::yrail + 0.1}]
        } else {
            # narrow contacts get metal 1 on the side away from the gate, for the minimum area
            if {$wf < 0.6 && $facing eq "up"}   { rect m1 [expr {$cx - 0.13}] [expr {$cy0 - 0.4}] [expr {$cx + 0.13}] $cy1 }
            if {$wf < 0.6 && $facing eq "down"} { rect m1 [expr {$cx - 0.13}] $cy0 [expr {$cx + 0.13}] [expr {$cy1 + 0.4}] }
            pin $net $cx $vy0 $vy1 $name
        }
    }
    dict lappend ::ends $row [list {*}$ends $cy0 $cy1 $name]

    # gate bar to the via column beside the device (both sides for the centre device)
    set yg [expr {$oy + $yg}]
    set yb [expr {$oy + $yb}]
    rect m1 [expr {$ox + [lindex $pbox 0]}] $yg [expr {$ox + [lindex $pbox 2]}] $yb
    foreach column [expr {$side eq "both" ? {left right} : $side}] {
        if {$column eq "left"} {
            set xg [expr {$x - 0.35}]
            rect m1 $xg [expr {$yb - 0.08}] [expr {$ox + [lindex $pbox 2]}] [expr {$yb + 0.08}]
        } else {
            set xg [expr {$x + $width + 0.35}]
            rect m1 [expr {$ox + [lindex $pbox 0]}] [expr {$yb - 0.08}] $xg [expr {$yb + 0.08}]
        }
        rect m1 [expr {$xg - 0.15}] [expr {$yb - 0.105}] [expr {$xg + 0.15}] [expr {$yb + 0.105}]
        via via1 $xg $yb
        pin $g $xg $yb $yb $name
    }
}

# The bias resistor, folded along the NMOS row: segments in series, joined at alternate heads;
# the top segment's outer head to a pin, the last one's free head to vss
proc draw_res {geometry x} {
    dict with geometry {}
    set xc [expr {$x + $width / 2.0}]
    set outer [expr {$xc - $head}]
    set inner [expr {$xc + $head}]
    for {set i 0} {$i < $::res_folds} {incr i} {
        set y [expr {$::yrow - 0.6 - 1.4 * $i}]
        getcell $cell 90 child 0 0 parent $xc $y
        if {$i > 0} {
            set join [expr {$i % 2 ? $inner : $outer}]
            rect m1 [expr {$join - 0.13}] $y [expr {$join + 0.13}] [expr {$y + 1.4}]
        }
    }
    set top [expr {$::yrow - 0.6}]
    rect m1 [expr {$outer - 0.15}] [expr {$top - 0.105}] [expr {$outer + 0.15}] [expr {$top + 0.105}]
    via via1 $outer $top
    pin $d $outer $top $top $name
    dict set ::rowof $name nmos
    set end [expr {$::res_folds % 2 ? $inner : $outer}]
    rect m1 [expr {$end - 0.13}] [expr {$::rail - 0.1}] [expr {$end + 0.13}] $y
}

# --------------------------------------------------------------------------------- the compact core
# One half of the core, the inp side, from the centre line outward; the other half is its mirror
# image with p and n exchanged. Each entry is a strip, one diffusion: a contact is NET (NET/R for a
# region R um wide, a jog or room for a pad beside it), a gate NAME=NET:W or NAME=NET:W:L. A strip
# placed at 0 shares its first contact with the mirror image; a number places it that far past the
# strip before. Series devices share a diffusion: XM1 and XM3 meet on dip, without a wire between
# them.
set core_nmos {
    0     {tail XM0=clk:2.0 vss XM0=clk:2.0 tail/0.5 XM1=inp:1.5 dip/0.56 XM3=rn:0.75 rp
           XM3=rn:0.75 dip/0.56 XM1=inp:1.5 tail XM1=inp:1.5 dip/0.56 XM3=rn:0.75 rp XM3=rn:0.75
           dip/0.56 XM1=inp:1.5 tail}
    0.3   {vss XMI2=rp:0.6 sp/0.8}
}
set core_pmos {
    0     {vdd XM7=clk:0.6 rp XM7=clk:0.6 vdd/0.5 XM5=rn:0.45 rp/0.5 XMLp=vbp:1.2:0.5 vdd
           XMLp=vbp:1.2:0.5 rp}
    0.3   {vdd XMI1=rp:1.5 sp XMI1=rp:1.5 vdd/0.5 XM9=clk:0.6 dip/0.75 XMSp5=trb5:1.2 yp5
           XMSp5=trb5:1.2 dip/0.7 XMSp4=trb4:1.2 yp4}
    0.4   {yp3 XMSp3=trb3:0.6 dip/0.7 XMSp2=trb2:0.3 yp2}
    0.75  {yp1 XMSp1=trb1:0.15 dip/0.7 XMSp0=trb0:0.15:0.18 yp0}
}
# Gate bars: the side of the diffusion (t above, b below) and where the bar's poly contact stands:
# mid of its gates (at the centre line for a bar that reaches it), just inside the innermost gate
# (so that the partner's line need not reach far past the centre), at the outer gate, over the
# contact inside the innermost gate or outside the outermost one, or past the strip's end. A pad
# whose pin rises on metal 2 stands over a contact that does not (dip), clear of the contacts'
# metal-2 risers.
set core_bars {
    {n clk}  {t mid}     {n inp}  {b mid}     {n rn}   {t in}      {n rp}   {t mid}
    {p clk}  {b mid}     {p rn}   {b mid}     {p rp}   {b outer}   {p vbp}  {t outer}
    {p trb5} {t inner}   {p trb4} {t inner}   {p trb3} {t after}   {p trb2} {t end}
    {p trb1} {t after}   {p trb0} {t end}
}
set contact_cuts {
    n {rp top rn top dip bottom din bottom}
    p {rp bottom rn bottom vdd top dip bottom din bottom yp5 top yn5 top yp4 top yn4 top}
}
set mirror_nets {rp rn dip din inp inn sp sn yp0 yn0 yp1 yn1 yp2 yn2 yp3 yn3 yp4 yn4 yp5 yn5}
set mirror_devices {XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8 XM9 XM10 XMLp XMLn XMI1 XMI3 XMI2 XMI4
    XMSp0 XMSn0 XMSp1 XMSn1 XMSp2 XMSn2 XMSp3 XMSn3 XMSp4 XMSn4 XMSp5 XMSn5}

set bar_off  0.36    ;# diffusion edge to its gate bar, clear of the other side's gate ends
set bar_h    0.30    ;# gate bar, wide enough for its poly contact

proc swap {word pairs} {
    foreach {a b} $pairs {
        if {$word eq $a} { return $b }
        if {$word eq $b} { return $a }
    }
    return $word
}

# Positions of one strip's contacts and gates along x, from x0 outward (dir -1 left, +1 right).
# Contacts: {net x x0 x1 h dog}, gates: {name net x w l}; region edges as drawn.
proc strip_plan {elements x0 dir shared} {
    set tokens {}
    foreach e $elements {
        if {[regexp {^(\w+)=(\w+):([\d.]+)(?::([\d.]+))?$} $e -> name net w l]} {
            lappend tokens [list g $name $net $w [expr {$l eq "" ? 0.13 : $l}]]
        } else {
            regexp {^(\w+)(?:/([\d.]+))?$} $e -> net r
            lappend tokens [list c $net $r]
        }
    }
    set n [llength $tokens]
    set contacts {}
    set gates {}
    set x $x0
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $tokens $i]
        if {[lindex $t 0] eq "g"} {
            lassign $t -- name net w l
            lappend gates [list $name $net [expr {$x + $dir * $l / 2.0}] $w $l]
            set x [expr {$x + $dir * $l}]
            continue
        }
        lassign $t -- net r
        set widths {}
        foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$k >= 0 && $k < $n} { lappend widths [lindex $tokens $k 3] }
        }
        set h   [tcl::mathfunc::min {*}$widths]
        set dog [expr {$h < 0.3}]
        set end [expr {$i == $n - 1 || ($i == 0 && !$shared)}]
        if {$r eq ""} { set r [expr {$end ? ($dog ? 0.38 : 0.34) : ($dog ? 0.46 : 0.38)}] }
        if {$i == 0 && $shared} {
            set xc $x
            set a  [expr {$x - $dir * $r / 2.0}]
            set x  [expr {$x + $dir * $r / 2.0}]
        } elseif {$i == 0} {
            set a  $x
            set xc [expr {$x + $dir * 0.15}]
            set x  [expr {$x + $dir * $r}]
        } elseif {$end} {
            set a  $x
            set xc [expr {$x + $dir * ($r - 0.15)}]
            set x  [expr {$x + $dir * $r}]
        } else {
            set a  $x
            set xc [expr {$x + $dir * $r / 2.0}]
            set x  [expr {$x + $dir * $r}]
        }
        lappend contacts [list $net [snap $xc] [snap [expr {min($a, $x)}]] [snap [expr {max($a, $x)}]] \
            [expr {$dog ? 0.3 : $h}] $dog]
    }
    return [list $contacts $gates [snap $x]]
}

# Draws one planned strip: diffusion, contacts with their metal 1, gates. type n (diffusion tops on
# y0) or p (bottoms on y0).
proc strip_draw {type plan y0} {
    lassign $plan contacts gates
    set s    [expr {$type eq "n" ? -1 : 1}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "n" ? "ndc" : "pdc"}]
    # diffusion: each gate's width from the middle of the contact before it to the middle of the one after
    set items [lsort -real -index 0 [concat \
        [lmap c $contacts {list [lindex $c 1] c $c}] [lmap g $gates {list [lindex $g 2] g $g}]]]
    for {set k 0} {$k < [llength $items]} {incr k} {
        lassign [lindex $items $k] -- kind item
        if {$kind ne "g"} continue
        lassign $item -- -- xg w l
        lassign [lindex $items $k-1 2] -- -- la lb
        lassign [lindex $items $k+1 2] -- -- ra rb
        set left  [expr {$k == 1 ? $la : ($la + $lb) / 2.0}]
        set right [expr {$k == [llength $items] - 2 ? $rb : ($ra + $rb) / 2.0}]
        rect $diff $left $y0 $right [expr {$y0 + $s * $w}]
        rect poly [expr {$xg - $l / 2.0}] [expr {$y0 - $s * 0.18}] [expr {$xg + $l / 2.0}] [expr {$y0 + $s * ($w + 0.18)}]
    }
    foreach c $contacts {
        lassign $c net xc a b h dog
        if {$dog} { rect $diff [expr {$xc - 0.15}] $y0 [expr {$xc + 0.15}] [expr {$y0 + $s * 0.3}] }
        lassign [contact_span $type $net $h $y0] c0 c1 m0 m1
        rect $dc [expr {$xc - 0.08}] $c0 [expr {$xc + 0.08}] $c1
        rect m1  [expr {$xc - 0.08}] $m0 [expr {$xc + 0.08}] $m1
    }
}

# A contact's cut and its metal 1 in y. Where a wide finger's neighbours carry other switching
# nets, one cut at the end its wire leaves from (top: the diffusion's upper edge) keeps the metal-1
# columns of rp, dip and vdd from facing each other along the finger.
proc contact_span {type net h y0} {
    set place full
    if {$h > 0.8 && [dict exists $::contact_cuts $type $net]} { set place [dict get $::contact_cuts $type $net] }
    set lo [expr {$type eq "n" ? $y0 - $h : $y0}]
    set hi [expr {$type eq "n" ? $y0 : $y0 + $h}]
    switch $place {
        full   { return [list [expr {$lo + 0.07}] [expr {$hi - 0.07}] [expr {$lo + 0.02}] [expr {$hi - 0.02}]] }
        top    { return [list [expr {$hi - 0.23}] [expr {$hi - 0.07}] [expr {$hi - 0.58}] [expr {$hi - 0.02}]] }
        bottom { return [list [expr {$lo + 0.07}] [expr {$lo + 0.23}] [expr {$lo + 0.02}] [expr {$lo + 0.58}]] }
    }
}

# The left half's strips of one row, planned from the centre out, and the row's outer edge
proc core_plan {strips} {
    set plans {}
    set edge 0
    foreach {place elements} $strips {
        set shared [expr {$place eq "0"}]
        if {$shared} {
            set x0 0
        } else {
            set x0 [expr {$edge - $place}]
        }
        set plan [strip_plan $elements $x0 -1 $shared]
        set edge [lindex $plan 2]
        lappend plans $plan
    }
    return [list $plans $edge]
}

# The mirror image of a plan: x negated, p and n exchanged
proc mirror_plan {plan} {
    lassign $plan contacts gates edge
    set contacts [lmap c $contacts {
        lassign $c net xc a b h dog
        list [swap $net $::mirror_nets] [expr {-$xc}] [expr {-$b}] [expr {-$a}] $h $dog
    }]
    set gates [lmap g $gates {
        lassign $g name net xg w l
        list [swap $name $::mirror_devices] [swap $net $::mirror_nets] [expr {-$xg}] $w $l
    }]
    return [list $contacts $gates [expr {-$edge}]]
}

# A poly contact with its metal 1 pad and a via to metal 2
proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    via via1 $x $y
}

# The gate bars of one strip; returns {net x y device} for each pad. A bar that reaches the centre
# line takes its pad there, joined with its mirror image.
proc strip_bars {row plan y0} {
    lassign $plan contacts gates
    set s    [expr {$row eq "n" ? -1 : 1}]
    set wmax [tcl::mathfunc::max {*}[lmap g $gates {lindex $g 3}]]
    set pads {}
    foreach net [lsort -unique [lmap g $gates {lindex $g 1}]] {
        set mine  [lsearch -all -inline -index 1 $gates $net]
        set xs    [lmap g $mine {lindex $g 2}]
        set left  [expr {[lindex $xs 0] < 0 || ([lindex $xs 0] == 0 && $row eq "n")}]
        lassign [dict get $::core_bars "$row [expr {$left ? $net : [swap $net $::mirror_nets]}]"] side where
        set x0    [tcl::mathfunc::min {*}[lmap g $mine {expr {[lindex $g 2] - [lindex $g 4] / 2.0}}]]
        set x1    [tcl::mathfunc::max {*}[lmap g $mine {expr {[lindex $g 2] + [lindex $g 4] / 2.0}}]]
        set out   [expr {[lindex $xs 0] < 0 ? -1 : 1}]
        set outg  [lindex [lsort -real [lmap x $xs {expr {$x * $out}}]] end]
        set ing   [lindex [lsort -real [lmap x $xs {expr {$x * $out}}]] 0]
        # contacts just inside the innermost gate and just outside the outermost one
        set inner {}
        set outer {}
        foreach c $contacts {
            set d [expr {[lindex $c 1] * $out}]
            if {$d < $ing && $d > $ing - 0.6} { set inner [lindex $c 1] }
            if {$d > $outg && $d < $outg + 0.6} { set outer [lindex $c 1] }
        }
        switch $where {
            mid   { set xp [expr {$ing < 0.5 ? 0 : ($x0 + $x1) / 2.0}] }
            in    { set xp [expr {($ing - 0.33) * $out}] }
            outer { set xp [expr {$outg * $out}] }
            inner { set xp $inner }
            after { set xp $outer }
            end   { set xp [expr {$outer + $out * 0.45}] }
        }
        set xp [snap $xp]
        if {($side eq "t") == ($s > 0)} {
            set edge [expr {$y0 + $s * $wmax}]
        } else {
            set edge $y0
        }
        set dir [expr {$side eq "t" ? 1 : -1}]
        set ypad [expr {$edge + $dir * ($::bar_off + $::bar_h / 2.0)}]
        rect poly [expr {min($x0, $xp - 0.15)}] [expr {$ypad - $::bar_h / 2.0}] [expr {max($x1, $xp + 0.15)}] [expr {$ypad + $::bar_h / 2.0}]
        foreach g $mine {
            lassign $g -- -- xg w l
            rect poly [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $ypad
        }
        pad $xp $ypad
        lappend pads [list $net $xp $ypad [lindex $mine 0 0]]
    }
    return $pads
}

# A contact of a plan by net and order from the centre (0 the innermost)
proc contact_x {plan net k} {
    set xs [lmap c [lsearch -all -inline -index 0 [lindex $plan 0] $net] {lindex $c 1}]
    return [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $xs] $k]
}

# A pin for the channel router, with the device it belongs to
proc core_pin {net x y device row facing} {
    via1 $x $y
    if {[dict exists $::trackof $net] && abs([dict get $::trackof $net] - $y) < 0.45} {
        set yt [dict get $::trackof $net]
        set dir [expr {$yt < $y ? -1 : 1}]
        rect m2 [expr {$x - 0.1}] [expr {$y - $dir * 0.15}] [expr {$x + 0.1}] [expr {$y + $dir * 0.6}]
    }
    dict set ::rowof $device $row
    dict set ::facingof $device $facing
    pin $net $x $y $y $device
}

proc draw_core {} {
    global ynmos yp ya yb rail yrail
    set nmos_l $::core_nmos_plans
    set pmos_l $::core_pmos_plans
    set nmos_r [lmap p $nmos_l {mirror_plan $p}]
    set pmos_r [lmap p $pmos_l {mirror_plan $p}]
    set pads {}
    set xw [expr {abs($::band_edge) + 0.35}]
    rect nwell [expr {-$xw}] [expr {$yp - 0.4}] $xw [expr {$::yband}]
    foreach plan [concat $nmos_l $nmos_r] {
        strip_draw n $plan $ynmos
        lappend pads {*}[strip_bars n $plan $ynmos]
    }
    foreach plan [concat $pmos_l $pmos_r] {
        strip_draw p $plan $yp
        lappend pads {*}[strip_bars p $plan $yp]
    }

    # contacts to the rails; small contacts get metal 1 away from their gate bar, for its area
    foreach {type plans y0} [list n [concat $nmos_l $nmos_r] $ynmos p [concat $pmos_l $pmos_r] $yp] {
        set s [expr {$type eq "n" ? -1 : 1}]
        foreach plan $plans {
            foreach c [lindex $plan 0] {
                lassign $c net xc a b h
                set far [expr {$y0 + $s * ($h - 0.02)}]
                if {$net eq "vss"} {
                    rect m1 [expr {$xc - 0.08}] [expr {$rail - 0.1}] [expr {$xc + 0.08}] $far
                } elseif {$net eq "vdd"} {
                    rect m1 [expr {$xc - 0.08}] [lindex [contact_span p vdd $h $y0] 2] [expr {$xc + 0.08}] [expr {$yrail + 0.1}]
                } elseif {$h <= 0.6 && ![string match di* $net] && $type eq "n"} {
                    rect m1 [expr {$xc - 0.13}] [expr {$y0 - 0.02}] [expr {$xc + 0.13}] [expr {$y0 - $h - 0.07}]
                } elseif {$h <= 0.6 && ![string match di* $net]} {
                    rect m1 [expr {$xc - 0.13}] [expr {$y0 - 0.07}] [expr {$xc + 0.13}] [expr {$y0 + $h - 0.02}]
                }
            }
        }
    }

    # tail: one metal-2 line through the NMOS strip's source contacts
    set tails [lmap c [concat [lsearch -all -inline -index 0 [lindex $nmos_l 0 0] tail] [lsearch -all -inline -index 0 [lindex $nmos_r 0 0] tail]] {lindex $c 1}]
    set yt [expr {$ynmos - 1.35}]
    foreach x [lsort -unique -real $tails] { via1 $x $yt }
    rect m2 [expr {[tcl::mathfunc::min {*}$tails] - 0.15}] [expr {$yt - 0.1}] [expr {[tcl::mathfunc::max {*}$tails] + 0.15}] [expr {$yt + 0.1}]
    label_at tail m2 0 $yt

    # dip and din: a metal-2 line over the NMOS strip, one metal-1 riser from its outermost contact
    # to the first trim-switch drain, and a metal-1 strap under the switches
    foreach {net nplan pplans} [list dip [lindex $nmos_l 0] $pmos_l din [lindex $nmos_r 0] $pmos_r] {
        set xs [lmap c [lsearch -all -inline -index 0 [lindex $nplan 0] $net] {lindex $c 1}]
        set yd [expr {$ynmos - [lindex [lsearch -inline -index 0 [lindex $nplan 0] $net] 4] + 0.3}]
        foreach x $xs { via1 $x $yd }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$yd - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yd + 0.1}]
        label_at $net m2 [lindex $xs 0] $yd
        set xo [contact_x $nplan $net 3]
        set ps {}
        foreach plan $pplans { lappend ps {*}[lmap c [lsearch -all -inline -index 0 [lindex $plan 0] $net] {lindex $c 1}] }
        set yj [expr {$yp - 0.95}]
        rect m1 [expr {$xo - 0.08}] [expr {$yd - 0.1}] [expr {$xo + 0.08}] [expr {$yj + 0.08}]
        rect m1 [expr {min($xo, [lindex $ps 0]) - 0.08}] [expr {$yj - 0.08}] [expr {max($xo, [lindex $ps 0]) + 0.08}] [expr {$yj + 0.08}]
        set ys [expr {$yp - 0.35}]
        rect m1 [expr {[lindex $ps 0] - 0.08}] [expr {$yj - 0.08}] [expr {[lindex $ps 0] + 0.08}] $ys
        foreach x $ps { rect m1 [expr {$x - 0.08}] [expr {$ys - 0.1}] [expr {$x + 0.08}] [expr {$yp + 0.1}] }
        rect m1 [expr {[tcl::mathfunc::min {*}$ps] - 0.08}] [expr {$ys - 0.1}] [expr {[tcl::mathfunc::max {*}$ps] + 0.08}] [expr {$ys + 0.1}]
    }

    # rp and rn: each a metal-2 line across the centre, reached by metal-1 risers from drains and pads
    set pad_of {}
    foreach p $pads { lassign $p net x y device; dict lappend pad_of "$device $net" [list $x $y] }
    foreach {net line side nplan pplan partner} [list rp $ya l [lindex $nmos_l 0] [lindex $pmos_l 0] rn \
                                                    rn $yb r [lindex $nmos_r 0] [lindex $pmos_r 0] rp] {
        set up   {}
        set down {}
        # drains in the NMOS strip, up to the line
        foreach k {0 1} { lappend down [contact_x $nplan $net $k] [expr {$ynmos - 0.5}] }
        # the partner's cross-coupled gate bar and own inverter NMOS gate
        set xm [expr {$side eq "l" ? "XM4" : "XM3"}]
        lappend down {*}[padxy $pad_of $xm $net]
        lappend down {*}[padxy $pad_of [expr {$side eq "l" ? "XMI2" : "XMI4"}] $net]
        # PMOS drains (first one), the partner's PMOS latch gate, the inverter's PMOS gate
        lappend up [contact_x $pplan $net 0] [expr {$yp + 0.1}]
        lappend up {*}[padxy $pad_of [expr {$side eq "l" ? "XM6" : "XM5"}] $net]
        lappend up {*}[padxy $pad_of [expr {$side eq "l" ? "XMI1" : "XMI3"}] $net]
        set xs {}
        foreach {x y} $down { rect m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$line + 0.1}]; via1 $x $line; lappend xs $x }
        foreach {x y} $up {
            rect m1 [expr {$x - 0.08}] [expr {$line - 0.1}] [expr {$x + 0.08}] $y
            # a via closer than 0.43 um to one already drawn shares it, joined on metal 1
            set near [lsearch -inline -real -bisect [lsort -real $xs] $x]
            set close {}
            foreach v $xs { if {abs($v - $x) < 0.43} { set close $v } }
            if {$close ne ""} {
                rect m1 [expr {min($x, $close) - 0.105}] [expr {$line - 0.15}] [expr {max($x, $close) + 0.105}] [expr {$line + 0.15}]
            } else {
                via1 $x $line
            }
            lappend xs $x
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$line - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$line + 0.1}]
        label_at $net m2 [lindex $xs 0] $line
        # the PMOS drains joined over their strip
        set xp [lmap c [lsearch -all -inline -index 0 [lindex $pplan 0] $net] {lindex $c 1}]
        set yq [expr {$yp + 0.3}]
        foreach x $xp { via1 $x $yq }
        rect m2 [expr {[tcl::mathfunc::min {*}$xp] - 0.15}] [expr {$yq - 0.1}] [expr {[tcl::mathfunc::max {*}$xp] + 0.15}] [expr {$yq + 0.1}]
    }

    # clock: one metal-1 column joins the tail's and the reset PMOS's bars at the centre line
    rect m1 -0.08 [expr {$ynmos + 0.4}] 0.08 [expr {$yp - 0.4}]
    core_pin clk 0 [expr {$yp - 0.51}] XM7 band down

    # sp and sn: the inverter's NMOS drain joins its PMOS drain on metal 3 over the rp and rn lines;
    # the channel reaches the PMOS drain
    foreach {net nplan pplan} [list sp [lindex $nmos_l 1] [lindex $pmos_l 1] sn [lindex $nmos_r 1] [lindex $pmos_r 1]] {
        set xn [contact_x $nplan $net 0]
        set xq [contact_x $pplan $net 0]
        set yj [expr {$yb + 0.55}]
        set yv [expr {$yp + 0.375}]
        via1 $xn [expr {$ynmos - 0.2}]
        rect m2 [expr {$xn - 0.1}] [expr {$ynmos - 0.35}] [expr {$xn + 0.1}] [expr {$yj + 0.15}]
        rect m2 [expr {$xq - 0.1}] [expr {$yj - 0.15}] [expr {$xq + 0.1}] [expr {$yv + 0.1}]
        via via2 $xn $yj
        via via2 $xq $yj
        rect m3 [expr {min($xn, $xq) - 0.15}] [expr {$yj - 0.1}] [expr {max($xn, $xq) + 0.15}] [expr {$yj + 0.1}]
    }

    # a well tie over the core's PMOS, reached by their vdd columns
    set yw [expr {$yp + 2.4}]
    rect ntap  [expr {-$xw + 0.4}] $yw [expr {$xw - 0.4}] [expr {$yw + 0.45}]
    rect ntapc [expr {-$xw + 0.5}] [expr {$yw + 0.1}] [expr {$xw - 0.5}] [expr {$yw + 0.35}]
    rect m1    [expr {-$xw + 0.4}] [expr {$yw + 0.05}] [expr {$xw - 0.4}] [expr {$yw + 0.4}]

    # pins: gate pads and contacts that the channels reach
    foreach p $pads {
        lassign $p net x y device
        if {$net in {inp inn}} { core_pin $net $x $y $device nmos down }
        if {$net in {vbp trb0 trb1 trb2 trb3 trb4 trb5}} { core_pin $net $x $y $device band up }
        if {$net eq "clk" && $device in {XM9 XM10}} { core_pin $net $x $y $device band down }
    }
    foreach {plans row} [list [concat $pmos_l $pmos_r] band [concat $nmos_l $nmos_r] nmos] {
        foreach plan $plans {
            set device [lindex $plan 1 0 0]
            foreach c [lindex $plan 0] {
                lassign $c net xc a b h
                if {![regexp {^(y[pn]\d|sp|sn)$} $net] || $row eq "nmos"} continue
                set s [expr {$row eq "nmos" ? -1 : 1}]
                set yv [expr {$net in {sp sn} ? $yp + 0.375 : ($h > 0.8 ? $yp + $h - 0.3 : $yp + min(0.15, $h / 2.0))}]
                set owner [lindex [lsort -real -index 1 [lmap g [lindex $plan 1] {list [lindex $g 0] [expr {abs([lindex $g 2] - $xc)}]}]] 0 0]
                core_pin $net $xc $yv $owner $row [expr {$row eq "nmos" ? "up" : "down"}]
            }
        }
    }
}

proc padxy {pad_of device net} { return [lindex [dict get $pad_of "$device $net"] 0] }

proc label_at {net layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $net c $layer
}

# =================================================================================== one sampler
if {![info exists layout_gds]} { set layout_gds build/layout/sampler_quad.gds }
set table [dict create]
foreach {name type d g s w l ng m} $devices { dict set table $name [list $type $d $g $s $w $l $ng $m] }
set pins  [dict create]
set outer [dict create]
set ends  [dict create]

# the core first: its extent sets the middle slot of the NMOS and band rows
lassign [core_plan $core_nmos] core_nmos_plans nmos_edge
lassign [core_plan $core_pmos] core_pmos_plans band_edge
set nmos_centre [list slot [expr {-2 * min($nmos_edge, $band_edge)}]]
set band_centre [list slot [expr {-2 * $band_edge}]]

# The band's PMOS take their sources up to the vdd rail on metal 1, so the trim row starts past them.
set band [place_row band $band_centre $band_row]
dict set outer CORE [expr {[tcl::mathfunc::min {*}[lmap item $band {lindex $item 1}]] - $gap}]
set trim [place_row trim $trim_centre $trim_row]
set nmos [place_row nmos $nmos_centre $nmos_row]

# ------------------------------------------------------------------------------------- heights
# Each channel starts 0.45 um past the row below it; each row stands 0.35 um past the channel
# below it, NMOS diffusion tops on one line, band and trim diffusion bottoms on one line.
proc extreme {placed which key base} {
    set value [expr {$which eq "max" ? -1e9 : 1e9}]
    foreach item $placed {
        set geometry [lindex $item 0]
        if {[dict get $geometry type] eq "r"} continue
        set v [expr {[dict get $geometry $key] - [dict get $geometry $base]}]
        set value [expr {$which eq "max" ? max($value, $v) : min($value, $v)}]
    }
    return $value
}
proc top_track {y0 which} {
    return [expr {$y0 + ([llength [set ::${which}_tracks]] - 1) * [dict get $::pitches $which]}]
}
# The core needs 2.6 um under its NMOS diffusion tops (XM0, the input bars). Its PMOS stand 3.0 um
# over them, in the core channel's place, with the rp and rn lines between; the channel's tracks
# run past the core's top and its well tie.
set yback    [expr {$rail + 0.45}]
set ynmos    [snap [expr {max([top_track $yback back] + 0.35 - [extreme $nmos min low yhi], \
                 [top_track $yback back] + 2.6, $rail + 0.6 + 1.4 * ($res_folds - 1) + 0.6)}]]
set ycore    [snap [expr {$ynmos + [extreme $nmos max high yhi] + 0.45}]]
set ya       [snap [expr {$ynmos + 1.0}]]
set yb       [snap [expr {$ynmos + 1.9}]]
set yp       [snap [expr {$ynmos + 3.0}]]
set ycore    [snap [expr {max($ycore, $yp + 3.15)}]]
# The NMOS row beside the core stands right under the core channel, so that the output stage's gates
# and drains reach their tracks in a step; its sources go down to the vss rail on metal 1.
set yrow     [snap [expr {$ycore - 0.45 - [extreme $nmos max high yhi]}]]
set yband    [snap [expr {[top_track $ycore core] + 0.45 - [extreme $band min low ylo]}]]
set ytrimch  [snap [expr {$yband + [extreme $band max high ylo] + 0.45}]]
set ytrim    [snap [expr {[top_track $ytrimch trim] + 0.35 - [extreme $trim min low ylo]}]]
# two caps stacked at an end need 22.5 um
set ytrim    [snap [expr {max($ytrim, 22.5 - $rail - 0.3 - [extreme $trim max high ylo])}]]
set yrail    [snap [expr {$ytrim + [extreme $trim max high ylo] + 0.3}]]
set height   [expr {$yrail + $rail}]
set trackof  [dict create]
set feedof   [dict create]
foreach {which y0} [list back $yback core $ycore trim $ytrimch] {
    set i 0
    foreach track [set ${which}_tracks] {
        set y [snap [expr {$y0 + $i * [dict get $pitches $which]}]]
        foreach net $track { dict set [expr {[dict exists $trackof $net] ? "feedof" : "trackof"}] $net $y }
        incr i
    }
}

# ---------------------------------------------------------------------------------- draw the rows
load sampler
foreach {row placed baseline} [list nmos $nmos $yrow band $band $yband trim $trim $ytrim] {
    foreach item $placed {
        lassign $item geometry x side
        if {[dict get $geometry type] eq "r"} { draw_res $geometry $x } else { draw_mos $geometry $x $side $baseline $row }
    }
}
draw_core

# Abutting contacts on one net: a metal 1 jumper at mid height, and one pin fewer
dict for {row list} $ends {
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i-1] -- -- xa neta a0 a1
        lassign [lindex $list $i] xb netb -- -- b0 b1 name
        set y0 [expr {max($a0, $b0)}]
        set y1 [expr {min($a1, $b1)}]
        if {$neta ne $netb || $neta in {vdd vss} || $xb - $xa > 1.2 || $y1 - $y0 < 0.3} continue
        set ym [expr {($y0 + $y1) / 2.0}]
        rect m1 $xa [expr {$ym - 0.08}] $xb [expr {$ym + 0.08}]
        # the dropped contact keeps enough metal 2 over its via for the minimum area
        set netpins [dict get $pins $netb]
        set k [lsearch -regexp $netpins "^[snap $xb] .* $name\$"]
        lassign [lindex $netpins $k] -- v0 v1
        rect m2 [expr {$xb - 0.1}] [expr {$v0 - 0.2}] [expr {$xb + 0.1}] [expr {$v1 + 0.2}]
        dict set pins $netb [lreplace $netpins $k $k]
    }
}

# extents of the band (NMOS pins rise through it nowhere) and of all rows
proc span {placed} {
    set x0 1e9
    set x1 -1e9
    foreach item $placed {
        lassign $item geometry x
        set x0 [expr {min($x0, $x - 0.6)}]
        set x1 [expr {max($x1, $x + [dict get $geometry width] + 0.6)}]
    }
    return [list $x0 $x1]
}
lassign [span $band] bandleft bandright
lassign [span [concat $nmos $band $trim]] rowleft rowright
set xleft  [snap [expr {$rowleft - 1.0 - 0.7 * ([llength $caps_left] - 1) - 6.51 - 5.6 - 3.0}]]
set xright [snap [expr {$rowright + 1.0 + 0.7 * ([llength $caps_right] - 1) + 6.51 + 5.6 + 3.0}]]

# A cap at an end of the rows: its top plate over TopMetal1 to a via column, down to metal 4
proc draw_cap {name cx cy xv} {
    lassign [device $name] type d g s w l
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    load sampler
    getcell $cell child 0 0 parent $cx $cy
    set out [expr {$xv > $cx ? 0.82 : -0.82}]
    rect m6 [expr {$cx + 5 * $out}] [expr {$cy - 0.82}] [expr {$xv + $out}] [expr {$cy + 0.82}]
    rect via5 [expr {$xv - 0.31}] [expr {$cy - 0.31}] [expr {$xv + 0.31}] [expr {$cy + 0.31}]
    via via4 $xv $cy
    dict lappend ::pins $d [list $xv c $cy $name]
}

# Bottom plates (vdd) joined, and down to the supply rail. The caps stand 0.05 um off the cell's
# edge, so that the mirrored neighbour's top plates keep TopMetal1 spacing.
proc plate_to_rail {cx count} {
    rect m5 [expr {$cx - 5.6}] [expr {$::height - 11.25 - 11.25 * ($count - 1)}] [expr {$cx + 5.6}] $::height
    set y [expr {$::height - $::rail / 2.0}]
    foreach x [list [expr {$cx - 4}] $cx [expr {$cx + 4}]] {
        foreach layer {m2 m3 m4} { rect $layer [expr {$x - 0.375}] [expr {$y - 0.1}] [expr {$x + 0.375}] [expr {$y + 0.1}] }
        foreach layer {via1 via2 via3 via4} { via $layer $x $y }
    }
}

# ----------------------------------------------------------------------------------- caps and ends
foreach {caps cx dir} [list $caps_left [expr {$xleft + 8.6}] 1 $caps_right [expr {$xright - 8.6}] -1] {
    set i 0
    foreach name $caps {
        draw_cap $name $cx [expr {$height - 5.65 - 11.25 * $i}] [expr {$cx + $dir * (6.51 + 0.7 * $i)}]
        incr i
    }
    plate_to_rail $cx $i
}

# supply straps on metal 2, vss outermost; both span the height, so that stacked samplers join
foreach {edge dir} [list $xleft 1 $xright -1] {
    foreach {net offset yvia} [list vss 0.8 [expr {$rail / 2.0}] vdd 2.1 [expr {$height - $rail / 2.0}]] {
        set x [expr {$edge + $dir * $offset}]
        rect m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $height
        via via1 [expr {$x - 0.25}] $yvia
        via via1 [expr {$x + 0.25}] $yvia
    }
}

# rails over the substrate and well taps; one well from the band up
rect m1    $xleft 0 $xright $rail
rect ptap  [expr {$xleft + 0.2}] 0 [expr {$xright - 0.2}] 0.45
rect ptapc [expr {$xleft + 0.3}] 0.12 [expr {$xright - 0.3}] 0.38
rect m1    $xleft $yrail $xright $height
rect ntap  [expr {$xleft + 0.4}] [expr {$height - 0.45}] [expr {$xright - 0.4}] $height
rect ntapc [expr {$xleft + 0.5}] [expr {$height - 0.38}] [expr {$xright - 0.5}] [expr {$height - 0.12}]
# The well runs 0.3 um past the cell's top, under the mirrored neighbour's own well, for NW.e.
rect nwell $xleft [expr {$yband - 0.4}] $xright [expr {$height + 0.3}]

# ------------------------------------------------------------------------------------- channels
proc stack {x y0 ybottom} {
    rect m2 [expr {$x - 0.1}] [expr {$y0 - 0.6}] [expr {$x + 0.1}] [expr {$y0 + 0.15}]
    rect m3 [expr {$x - 0.1}] [expr {$ybottom - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.15}]
    via via2 $x [expr {$y0 - 0.45}]
}
proc down {x y yt} {
    via via3 $x $y
    # a short drop is drawn on to the minimum metal 4 area
    rect m4 [expr {$x - 0.1}] [expr {min($yt - 0.15, $y - 0.57)}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via3 $x $yt
}

# Input spine on metal 5, 6 um apart about the centre. On metal 4 in the band's free slot it ran
# beside the clock and vbp feeds for the quad's whole height, which set most of the input
# capacitance (doc/notes/sampler_quad-input-spine.md).
foreach {net x} $spine {
    rect m5 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    dict lappend pins $net [list $x a 0 spine]
}
foreach net $pins_left  { dict lappend pins $net [list $xleft a 0 edge] }
foreach {net x} $feeds  { dict lappend pins $net [list $x a 0 feed] }

# Each pin reaches its track: NMOS pins on metal 2 (rising through the band nowhere), band and trim
# pins upward on metal 2, or downward on metal 4 from a metal 2 and 3 stack under the contact.
proc route {net yt list} {
    set xs  {}
    foreach p $list {
        lassign $p x y0 y1 device
        lappend xs $x
        if {$y0 eq "a"} {
            if {$device eq "spine"} {
                rect m4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.6}]
                via via3 $x $yt
                via via4 $x [expr {$yt + 0.45}]
            }
        } elseif {$y0 eq "c"} {
            rect m4 [expr {$x - 0.1}] [expr {min($y1, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $yt, min($y1, $yt) + 0.42) + 0.15}]
            via via3 $x $yt
        } elseif {[dict get $::rowof $device] eq "nmos"} {
            if {$yt > $::yband && $x > $::bandleft && $x < $::bandright} { error "pin of $net at $x would rise through the band" }
            rect m2 [expr {$x - 0.1}] [expr {min($y0 - 0.15, $yt - 0.15)}] [expr {$x + 0.1}] [expr {max($y1 + 0.15, $yt + 0.15)}]
            via via2 $x $yt
        } elseif {$yt > $y1} {
            rect m2 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            via via2 $x $yt
        } else {
            stack $x $y0 [expr {$y0 - 0.5}]
            down $x [expr {$y0 - 0.45}] $yt
        }
    }
    set x0 [expr {max([tcl::mathfunc::min {*}$xs] - 0.15, $::xleft)}]
    set x1 [expr {min([tcl::mathfunc::max {*}$xs] + 0.15, $::xright)}]
    rect m3 $x0 [expr {$yt - 0.1}] $x1 [expr {$yt + 0.1}]
    return [list $x0 $x1]
}

# A net on two tracks: pins of the trim row, of upward band devices, of caps and edges, and pins
# beside the band on the upper one, the others on the lower one; its feeds drop on metal 4.
set extent [dict create]
dict for {net list} $pins {
    if {![dict exists $trackof $net]} { error "net $net has no track" }
    set lower  [dict get $trackof $net]
    set groups [dict create $lower {}]
    if {[dict exists $feedof $net]} { set upper [dict get $feedof $net]; dict set groups $upper {} }
    foreach p $list {
        lassign $p x y0 y1 device
        if {$device eq "feed"} {
            dict lappend groups $lower $p
            dict lappend groups $upper $p
            down $x $upper $lower
        } elseif {[dict exists $feedof $net] && ($device eq "edge" || $y0 eq "c" || $x < $bandleft || $x > $bandright
                || [dict get $rowof $device] eq "trim" || ([dict get $rowof $device] eq "band" && [dict get $facingof $device] eq "up"))} {
            dict lappend groups $upper $p
        } else {
            dict lappend groups $lower $p
        }
    }
    dict for {y group} $groups { dict set extent "$net $y" [route $net $y $group] }
}

# The clock's shield on the trim channel: vss beside the clock's track, from the left edge (where
# the vss strap takes it) past the clock's drop at the centre
set yshield [dict get $trackof vss]
lassign [dict get $extent "clk [dict get $feedof clk]"] x0 x1
rect m3 $xleft [expr {$yshield - 0.1}] [expr {$x1 + 0.3}] [expr {$yshield + 0.1}]
via via2 [expr {$xleft + 0.8}] $yshield
dict set extent "vss $yshield" [list $xleft [expr {$x1 + 0.3}]]

# nets that share a track must keep metal 3 spacing
foreach {which y0} [list core $ycore trim $ytrimch] {
    set i 0
    foreach track [set ${which}_tracks] {
        set y [snap [expr {$y0 + $i * [dict get $pitches $which]}]]
        incr i
        set spans [lsort -real -index 0 [lmap net $track { dict get $extent "$net $y" }]]
        for {set k 1} {$k < [llength $spans]} {incr k} {
            if {[lindex $spans $k 0] - [lindex $spans $k-1 1] < 0.3} { error "nets of track {$track} meet" }
        }
    }
}

# ports of one sampler on metal: clock and trims at its left edge, outputs on their tracks
proc tag {net layer x0 y0 x1 y1 {index ""}} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    if {$index ne ""} {
        select area label
        port make $index
        select clear
    }
}
proc port_box {net} {
    if {[dict exists $::trackof $net]} { set y [dict get $::trackof $net] }
    if {[dict exists $::feedof $net]}  { set y [dict get $::feedof $net] }
    if {$net in $::pins_left} { return [list m3 $::xleft [expr {$y - 0.1}] [expr {$::xleft + 0.4}] [expr {$y + 0.1}]] }
    if {$net in $::pins_inner} {
        lassign [dict get $::extent "$net $y"] x0 x1
        return [list m3 [expr {$x1 - 0.4}] [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]]
    }
    foreach {spine x} $::spine { if {$net eq $spine} { return [list m5 [expr {$x - 0.1}] [expr {$::height - 0.4}] [expr {$x + 0.1}] $::height] } }
    set x [expr {$::xleft + ($net eq "vss" ? 0.8 : 2.1)}]
    return [list m2 [expr {$x - 0.5}] [expr {$::height - 0.4}] [expr {$x + 0.5}] $::height]
}
foreach net [concat $pins_left $pins_inner inp inn vss vdd] { tag $net {*}[port_box $net] }

if {[info exists layout_top] && $layout_top eq "sampler"} {
    gds write $layout_gds
    quit -noprompt
}

# ======================================================================================= the quad
# Four samplers stacked, the second and fourth upside down, so that neighbours share rails, well,
# supply straps and the input spine. Every port is labelled in the top cell, in the subcircuit's
# order; each sampler's clock, trims and outputs keep their own sampler's wiring.
load sampler_quad
set quad_ports {inp inn ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3}
for {set k 0} {$k < 28} {incr k} { lappend quad_ports tr$k }
lappend quad_ports vdd vss
for {set i 0} {$i < 4} {incr i} {
    if {$i % 2} {
        getcell sampler v child 0 0 parent 0 [expr {($i + 1) * $height}]
    } else {
        getcell sampler child 0 0 parent 0 [expr {$i * $height}]
    }
    set names [dict create clk [lindex {ck0 ck90 ck180 ck270} $i] q q$i qb qb$i]
    for {set k 0} {$k < 7} {incr k} { dict set names tr$k tr[expr {7 * $i + $k}] }
    if {$i == 0} { foreach net {inp inn vdd vss} { dict set names $net $net } }
    dict for {net name} $names {
        lassign [port_box $net] layer x0 y0 x1 y1
        if {$i % 2} {
            lassign [list [expr {($i + 1) * $height - $y1}] [expr {($i + 1) * $height - $y0}]] y0 y1
        } else {
            lassign [list [expr {$i * $height + $y0}] [expr {$i * $height + $y1}]] y0 y1
        }
        tag $name $layer $x0 $y0 $x1 $y1 [expr {[lsearch -exact $quad_ports $name] + 1}]
    }
}
file mkdir [file dirname $layout_gds]
gds write $layout_gds
quit -noprompt
