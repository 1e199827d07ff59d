# =============================================================================
# phase_detector.tcl       edge-triggered arbiter drawn in Magic
# =============================================================================
# Drawn as cmfb is: nmos row on the vss rail, pmos row from the vdd rail,
# metal3 tracks between them. The master latch lies left of x = 0 and the
# slave latch is its mirror image, device for device, so a master net and
# its slave twin share one track. The output inverter stands on the axis.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force phase_detector.gds
load phase_detector
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [ongrid [expr {min($x0, $x1)}]]
    set xb [ongrid [expr {max($x0, $x1)}]]
    set ya [ongrid [expr {min($y0, $y1)}]]
    set yb [ongrid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Each via carries the wider metal enclosure that the rules ask for on one
# pair of sides.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 up to metal4, with a metal3 pad large enough on its own
proc stack {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    via2 $x $y
    via3 $x $y
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# A pin joins its net's track: a metal2 pin climbs on metal2, a metal4 pin
# stacks up from metal2 and runs on metal4.
proc pin {net x y kind} {
    global pins
    lappend pins($net) [list [ongrid $x] [ongrid $y] $kind]
}

# -----------------------------------------------------------------------------
# Transistor with its guard ring
# -----------------------------------------------------------------------------
# One finger: net a on the outer strip, net b on the strip toward the axis,
# gate contact toward the channel and its via past strip b. mirror swaps
# left and right. A net equal to the row's rail is strapped to it. On a
# pmos the climb of strip a moves 0.4 um outward on metal2, because two
# metal4 climbs cannot stand 0.44 um apart.

proc fet {model w l x row a b g mirror} {
    global yn yp
    set sign [expr {$mirror ? -1 : 1}]
    set half [expr {($l + 0.29) / 2.0}]
    if {$row eq "n"} {
        set dir 1
        set yrail $yn
        set rail vss
        set yc [expr {$yn + $w / 2.0 + 0.63}]
        set ydiff [expr {$yc - 0.155}]
        set gpad 0.275
        set goff 0.42
        set options {topc 1 botc 0 viagb 100}
        set kind metal2
    } else {
        set dir -1
        set yrail $yp
        set rail vdd
        set yc [expr {$yp - $w / 2.0 - 0.655}]
        set ydiff [expr {$yc + 0.18}]
        set gpad 0.32
        set goff 0.75
        set options {topc 0 botc 1 viagt 100}
        set kind metal4
    }
    place [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 1 {*}$options] $x $yc
    set near [expr {$ydiff + $dir * $w / 2.0}]
    set far  [expr {$ydiff - $dir * $w / 2.0}]
    set xa [expr {$x - $sign * $half}]
    set xb [expr {$x + $sign * $half}]

    # strip a on the rail side, strip b toward the channel
    set ya [expr {$far + $dir * 0.16}]
    if {$a eq $rail} {
        rect metal1 [expr {$xa - 0.115}] $far [expr {$xa + 0.115}] $yrail
    } elseif {$row eq "p" && $b ne $rail} {
        set xj [expr {$xa - $sign * 0.4}]
        via1 $xa $ya
        rect metal2 [expr {$xa - $sign * 0.13}] [expr {$ya - 0.19}] $xj [expr {$ya + 0.19}]
        pin $a $xj $ya $kind
    } else {
        via1 $xa $ya
        pin $a $xa $ya $kind
    }
    set yb [expr {$near - $dir * 0.16}]
    if {$b eq $rail} {
        rect metal1 [expr {$xb - 0.115}] $far [expr {$xb + 0.115}] $yrail
    } else {
        via1 $xb $yb
        pin $b $xb $yb $kind
    }

    # gate strap past strip b
    set yg [expr {$near + $dir * $gpad}]
    set xg [expr {$xb + $sign * $goff}]
    rect metal1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    via1 $xg $yg
    pin $g $xg $yg $kind
}

# Width of a transistor's ring, outer edge to outer edge
proc span {l} {
    return [expr {$l + 1.6}]
}

# Place one half of a row from the axis outward, then its mirror image.
proc halves {kind gap devices} {
    set offset [expr {$gap / 2.0}]
    foreach device $devices {
        lassign $device model w l a b g an bn gn
        set width [span $l]
        set x [expr {$offset + $width / 2.0}]
        fet $model $w $l [expr {-$x}] $kind $a $b $g 0
        fet $model $w $l $x $kind $an $bn $gn 1
        set offset [expr {$offset + $width + 0.8}]
    }
    return $offset
}

proc height {devices kind} {
    set top 0
    foreach device $devices {
        set h [expr {[lindex $device 1] + ($kind eq "n" ? 1.26 : 1.31)}]
        if {$h > $top} {set top $h}
    }
    return $top
}

# -----------------------------------------------------------------------------
# Rows, axis outward
# -----------------------------------------------------------------------------
# Each entry gives the master device, then its slave twin:
# model w l a b g, a b g.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set nrow [list \
    [list $nfet 0.42 0.15 m       mf  phi2_b   s   sf  phi2] \
    [list $nfet 0.42 0.5  vss     mf  mb       vss sf  sb] \
    [list $nfet 0.42 0.15 vss     mb  m        vss sb  s] \
    [list $nfet 0.42 0.15 arrival m   phi2     mb  s   phi2_b] \
]
set prow [list \
    [list $pfet 0.84 0.15 m       mf  phi2     s   sf  phi2_b] \
    [list $pfet 0.42 0.5  vdd     mf  mb       vdd sf  sb] \
    [list $pfet 0.84 0.15 vdd     mb  m        vdd sb  s] \
    [list $pfet 0.84 0.15 arrival m   phi2_b   mb  s   phi2] \
]
set inverter [list \
    [list $nfet 0.65 0.15 vss early s] \
    [list $pfet 1    0.15 vdd early s] \
]

# Channel tracks from the nmos side up, twin nets sharing one
set tracks {phi2 phi2_b {m s} mb {mf sf} {arrival sb} early}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

set pitch 0.64

set yn 0.0
set ychan [expr {$yn + [height [concat $nrow [lrange $inverter 0 0]] n] + 1.4}]
set index 0
foreach entry $tracks {
    foreach net $entry {set ytrack($net) [expr {$ychan + $index * $pitch}]}
    incr index
}
set yp [expr {$ychan + ($index - 1) * $pitch + 1.4 + [height [concat $prow [lrange $inverter 1 1]] p]}]

# The inverter's ring takes the middle of both rows.
set axis [expr {[span 0.15] + 1.85}]
foreach device $inverter row {n p} {
    lassign $device model w l a b g
    fet $model $w $l 0 $row $a $b $g 0
}
set xn [halves n $axis $nrow]
set xp [halves p $axis $prow]
set xedge [expr {max($xn, $xp)}]

# -----------------------------------------------------------------------------
# Rails and well
# -----------------------------------------------------------------------------

rect metal1 [expr {-$xedge}] [expr {$yn - 0.6}] $xedge [expr {$yn + 0.115}]
rect metal1 [expr {-$xedge}] [expr {$yp - 0.115}] $xedge [expr {$yp + 0.6}]
set hp [height [concat $prow [lrange $inverter 1 1]] p]
rect nwell [expr {-$xp - 0.3}] [expr {$yp - $hp - 0.3}] [expr {$xp + 0.3}] [expr {$yp + 0.3}]

# -----------------------------------------------------------------------------
# Tracks and the climbs to them
# -----------------------------------------------------------------------------

set climbs {}
foreach net [array names pins] {
    set y $ytrack($net)
    set xs {}
    foreach item $pins($net) {
        lassign $item x ypin kind
        lappend xs $x
        if {$kind eq "metal2"} {
            rect metal2 [expr {$x - 0.13}] $ypin [expr {$x + 0.13}] $y
            via2 $x $y
        } else {
            stack $x $ypin
            rect metal4 [expr {$x - 0.15}] $ypin [expr {$x + 0.15}] $y
            via3 $x $y
            lappend climbs [list $x [expr {min($y, $ypin)}] [expr {max($y, $ypin)}] $net]
        }
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect metal3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    lappend spans($y) [list $x0 $x1 $net]
}

# Nets sharing a track must not meet, nor may metal4 climbs cross.
foreach y [array names spans] {
    foreach one $spans($y) {
        foreach two $spans($y) {
            lassign $one a0 a1 n1
            lassign $two b0 b1 n2
            if {$n1 ne $n2 && $a0 < $b1 + 0.3 && $b0 < $a1 + 0.3} {
                error "nets $n1 and $n2 meet on their shared track"
            }
        }
    }
}

foreach one $climbs {
    foreach two $climbs {
        lassign $one x1 b1 t1 n1
        lassign $two x2 b2 t2 n2
        if {$n1 ne $n2 && abs($x1 - $x2) < 0.63 && $b1 < $t2 + 0.3 && $b2 < $t1 + 0.3} {
            error "metal4 climbs of $n1 and $n2 meet near x = $x1"
        }
    }
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc pinlabel {net layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

pinlabel vdd metal1 0 [expr {$yp + 0.25}]
pinlabel vss metal1 0 [expr {$yn - 0.25}]
foreach net {arrival phi2 phi2_b early} {
    pinlabel $net metal3 [lindex $pins($net) 0 0] $ytrack($net)
}

select top cell
gds write phase_detector.gds
quit -noprompt
