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
          XM3     n     rp     rn     dip    4.5    0.13   3    1
          XM4     n     rn     rp     din    4.5    0.13   3    1
          XM5     p     rp     rn     vdd    0.9    0.13   1    1
          XM6     p     rn     rp     vdd    0.9    0.13   1    1
          XM7     p     rp     clk    vdd    1.8    0.13   2    1
          XMLp    p     rp     vbp    vdd    0.6    0.5    1    4
          XMLn    p     rn     vbp    vdd    0.6    0.5    1    4
          XM8     p     rn     clk    vdd    1.8    0.13   2    1
          XM9     p     dip    clk    vdd    0.6    0.13   1    1
          XM10    p     din    clk    vdd    0.6    0.13   1    1
          XMI1    p     sp     rp     vdd    3.0    0.13   2    1
          XMI2    n     sp     rp     vss    0.6    0.13   1    1
          XMI3    p     sn     rn     vdd    3.0    0.13   2    1
          XMI4    n     sn     rn     vss    0.6    0.13   1    1
          XMJ1    p     spb    sp     vdd    0.6    0.13   1    1
          XMJ2    n     spb    sp     vss    1.6    0.13   1    1
          XMJ3    p     snb    sn     vdd    0.6    0.13   1    1
          XMJ4    n     snb    sn     vss    1.6    0.13   1    1
          XMQP    p     q      spb    vdd    3.2    0.13   2    1
          XMQN    n     q      sn     vss    1.6    0.13   1    1
          XMQBP   p     qb     snb    vdd    3.2    0.13   2    1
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

# Arrays of equal units, the latch bias, the bias diode and the two widest trim switches are
# drawn as fewer fingers of 1.2 um, of the same total width and length. Units, diode and latch
# bias so keep one geometry and their ratios (the single unit of bit 0 stays 0.6 um). Netgen
# merges parallel devices before it compares, so they still match.
#         name    fingers
set drawn {
          XMLp    2
          XMLn    2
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
          XMSp5   2
          XMSn5   2
          XMSp4   1
          XMSn4   1
}

# ------------------------------------------------------------------------------------- floorplan
# Three rows, each listed from the centre line outward: a pair draws its right device as the left
# one's mirror image, a single name sits on the left only, NAME:k/n draws the k-th of n equal
# finger groups, a trailing ! swaps the contacts' nets, and >NAME starts the next device no nearer
# the centre than NAME's outer edge. Abutting contacts on one net are joined in metal 1. The
# cross-coupled pair stands next to the tail, so that rp and rn cross the centre line only as far
# as their partners' gates.
set nmos_centre XM0
set nmos_row {
    {XM3! XM4!}  {XM1 XM2}  {XMI2 XMI4}  {XMJ2 XMJ4}  {XMQBN XMQN}
    {XMK2 XMK4}  XRB  >XMBD  XMXpn  XMXnn  XMV2  XMT5n  XMT4n  XMT3n  XMT2n  XMT1n  XMT0n
}
set band_centre {slot 3.4}
set band_row {
    {XM5! XM6!}  {XM7 XM8}  {XM9 XM10}  {XMLp XMLn}  {XMI1 XMI3}  {XMJ1 XMJ3}  {XMQP XMQBP}
    {XMK1 XMK3}  {XMSp5 XMSn5}  {XMSp4 XMSn4}  {XMSp3 XMSn3}  {XMSp2 XMSn2}  {XMSp1 XMSn1}
    {XMSp0 XMSn0}
}
set trim_centre {slot 0}
set trim_row {
    >XMSp5  {XMUp0 XMUn0}  {XMUp1 XMUn1}  {XMUp2 XMUn2}  {XMUp3 XMUn3}  {XMUp4 XMUn4}  {XMUp5 XMUn5}
    XMBD  XMXnu  XMXnp  XMXpp  XMXpu  XMV1  XMT5p  XMT4p  XMT3p  XMT2p  XMT1p  XMT0p
}
set res_folds   2
set caps_left   {XCGP XCB}
set caps_right  {XCGN}

# Tracks (M3) from the bottom up, in three channels: under the NMOS row, between it and the band,
# and above the band. Nets on one track must not meet in x. The core channel holds only the nets
# that switch in a decision, in mirror order about the shared dip/din track (rp below it and rn
# above, each with its partner's mirror neighbours); the clock, on top, spans the centre only.
# The latch bias vbp, steady, is taken under the NMOS row. A net in two channels joins them on
# metal 4 at its feeds, in the band's free slot: the clock comes from the left edge on the top
# trim track and drops at the centre, and vbp drops on both sides of it. The clock's trim track
# has bit 5's switch gate (static, driven, common to both sides) beside it, not a unit gate net:
# next to vgn it pulled the negative trim range to -115 mV (doc/notes/sampler_quad-trim-clock.md).
set back_tracks {
    vbp  inp  tail  inn
}
set core_tracks {
    q  {sp snb}  rp  {dip din}  rn  {spb sn}  qb  clk
}
set trim_tracks {
    trb0  trb1  trb2  trb3  trb4  tr6  s6b  vbp  {tr0 yp0 yn0}  {tr1 yp1 yn1}  {tr2 yp2 yn2}
    {tr3 yp3 yn3}  {tr4 yp4 yn4}  {tr5 yp5 yn5}  vgp  vgn  trb5  clk
}
set bus_devices XMS*
set pins_left   {clk tr0 tr1 tr2 tr3 tr4 tr5 tr6}
set pins_inner  {q qb}
set spine       {inp -3.0 inn 3.0}
set feeds       {clk 0 vbp -1.3 vbp 1.3}

# ----------------------------------------------------------------------------------------- rules
set pitch     0.46   ;# M3 track pitch: 0.2 wide at 0.21 space, with room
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
        set y [expr {$::ynmos - 0.6 - 1.4 * $i}]
        getcell $cell 90 child 0 0 parent $xc $y
        if {$i > 0} {
            set join [expr {$i % 2 ? $inner : $outer}]
            rect m1 [expr {$join - 0.13}] $y [expr {$join + 0.13}] [expr {$y + 1.4}]
        }
    }
    set top [expr {$::ynmos - 0.6}]
    rect m1 [expr {$outer - 0.15}] [expr {$top - 0.105}] [expr {$outer + 0.15}] [expr {$top + 0.105}]
    via via1 $outer $top
    pin $d $outer $top $top $name
    dict set ::rowof $name nmos
    set end [expr {$::res_folds % 2 ? $inner : $outer}]
    rect m1 [expr {$end - 0.13}] [expr {$::rail - 0.1}] [expr {$end + 0.13}] $y
}

# =================================================================================== one sampler
if {![info exists layout_gds]} { set layout_gds build/layout/sampler_quad.gds }
set table [dict create]
foreach {name type d g s w l ng m} $devices { dict set table $name [list $type $d $g $s $w $l $ng $m] }
set pins  [dict create]
set outer [dict create]
set ends  [dict create]

set band [place_row band $band_centre $band_row]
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
proc top_track {y0 which} { return [expr {$y0 + ([llength [set ::${which}_tracks]] - 1) * $::pitch}] }
set yback    [expr {$rail + 0.45}]
set ynmos    [snap [expr {max([top_track $yback back] + 0.35 - [extreme $nmos min low yhi], \
                 $rail + 0.6 + 1.4 * ($res_folds - 1) + 0.6)}]]
set ycore    [snap [expr {$ynmos + [extreme $nmos max high yhi] + 0.45}]]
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
        set y [snap [expr {$y0 + $i * $pitch}]]
        foreach net $track { dict set [expr {[dict exists $trackof $net] ? "feedof" : "trackof"}] $net $y }
        incr i
    }
}

# ---------------------------------------------------------------------------------- draw the rows
load sampler
foreach {row placed baseline} [list nmos $nmos $ynmos band $band $yband trim $trim $ytrim] {
    foreach item $placed {
        lassign $item geometry x side
        if {[dict get $geometry type] eq "r"} { draw_res $geometry $x } else { draw_mos $geometry $x $side $baseline $row }
    }
}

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
# The trim switches' drains join on a metal 3 bus under the band and go down once, at its inner end.
proc route {net yt list} {
    set xs  {}
    set bus {}
    foreach p $list {
        lassign $p x y0 y1 device
        if {$y0 ne "a" && $y0 ne "c" && $yt < $y0 && [string match $::bus_devices $device]} {
            lappend bus $x $y0
            continue
        }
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
    if {[llength $bus]} {
        set ybus [expr {[tcl::mathfunc::min {*}[dict values $bus]] - 0.45}]
        foreach {x y0} $bus { stack $x $y0 [expr {$ybus - 0.1}] }
        set xb [lsort -real [dict keys $bus]]
        rect m3 [expr {[lindex $xb 0] - 0.1}] [expr {$ybus - 0.1}] [expr {[lindex $xb end] + 0.1}] [expr {$ybus + 0.1}]
        set inner [expr {abs([lindex $xb 0]) < abs([lindex $xb end]) ? [lindex $xb 0] : [lindex $xb end]}]
        down $inner $ybus $yt
        lappend xs $inner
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

# nets that share a track must keep metal 3 spacing
foreach {which y0} [list core $ycore trim $ytrimch] {
    set i 0
    foreach track [set ${which}_tracks] {
        set y [snap [expr {$y0 + $i * $pitch}]]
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
