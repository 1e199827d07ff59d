# =============================================================================
# cmfb.tcl                 switched-capacitor CMFB drawn in Magic
# =============================================================================
# Drawn as boost_bias is: nmos row on the vss rail, pmos row from the vdd
# rail, metal3 tracks between them, MIMs over the nmos row. The p side lies
# left of x = 0 and the n side is its mirror image, so a pair of nets shares
# one track, each half on its own side.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force cmfb.gds
load cmfb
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
# stacks up from metal2 and runs on metal4, a plate pin starts on metal4.
proc pin {net x y kind} {
    global pins
    lappend pins($net) [list [ongrid $x] [ongrid $y] $kind]
}

# -----------------------------------------------------------------------------
# Switch transistor with its guard ring
# -----------------------------------------------------------------------------
# One finger: net a on the left strip, net b on the right one, gate contact
# toward the channel and its via past strip b. mirror swaps left and right.

proc fet {model w l x row a b g mirror} {
    global yn yp
    set half [expr {($mirror ? -1 : 1) * ($l + 0.29) / 2.0}]
    if {$row eq "n"} {
        set dir 1
        set yc [expr {$yn + $w / 2.0 + 0.63}]
        set ydiff [expr {$yc - 0.155}]
        set gpad 0.275
        set goff 0.42
        set options {topc 1 botc 0 viagb 100}
    } else {
        set dir -1
        set yc [expr {$yp - $w / 2.0 - 0.655}]
        set ydiff [expr {$yc + 0.18}]
        set gpad 0.32
        set goff 0.75
        set options {topc 0 botc 1 viagt 100}
    }
    place [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 1 {*}$options] $x $yc
    set kind [expr {$row eq "n" ? "metal2" : "metal4"}]
    set near [expr {$ydiff + $dir * $w / 2.0}]
    set far  [expr {$ydiff - $dir * $w / 2.0}]

    # strip a near the rail side, strip b near the channel
    set xa [expr {$x - $half}]
    set xb [expr {$x + $half}]
    via1 $xa [expr {$far + $dir * 0.16}]
    pin $a $xa [expr {$far + $dir * 0.16}] $kind
    via1 $xb [expr {$near - $dir * 0.16}]
    pin $b $xb [expr {$near - $dir * 0.16}] $kind

    # gate strap past strip b
    set yg [expr {$near + $dir * $gpad}]
    set xg [expr {$xb + ($mirror ? -1 : 1) * $goff}]
    rect metal1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    via1 $xg $yg
    pin $g $xg $yg $kind
}

# Width of a switch's ring, outer edge to outer edge
proc span {l} {
    return [expr {$l + 1.6}]
}

# First x from x0 on that keeps clear of every metal4 pin placed so far
proc clearx {x0 x1} {
    global pins
    set taken {}
    foreach net [array names pins] {
        foreach item $pins($net) {
            if {[lindex $item 2] ne "metal2"} {lappend taken [lindex $item 0]}
        }
    }
    for {set x $x0} {$x < $x1} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach xt $taken {if {abs($x - $xt) < 0.65} {set free 0}}
        if {$free} {return $x}
    }
    error "no free metal4 column between $x0 and $x1"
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
        set offset [expr {$offset + $width + 0.5}]
    }
    return $offset
}

# -----------------------------------------------------------------------------
# Rows, axis outward
# -----------------------------------------------------------------------------

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

set nrow [list \
    [list $nlvt 1    0.15 outp   rop phi1   outn   ron phi1] \
    [list $nlvt 1    0.15 vcm    rop phi2   vcm    ron phi2] \
    [list $nlvt 0.42 0.15 ctrl   rcp phi1   ctrl   rcn phi1] \
    [list $nlvt 0.42 0.15 vcmref rcp phi2   vcmref rcn phi2] \
]
set prow [list \
    [list $plvt 2    0.35 outp   rop phi1_b outn   ron phi1_b] \
    [list $plvt 2    0.35 vcm    rop phi2_b vcm    ron phi2_b] \
]

# Channel tracks from the nmos side up; paired nets share a track.
set tracks {
    phi1 phi2 vcmref {rcp rcn} ctrl vcm {outp outn} {rop ron} phi1_b phi2_b
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

set pitch 0.64

proc height {devices kind} {
    set top 0
    foreach device $devices {
        set h [expr {[lindex $device 1] + ($kind eq "n" ? 1.26 : 1.31)}]
        if {$h > $top} {set top $h}
    }
    return $top
}

set yn 0.0
set ychan [expr {$yn + [height $nrow n] + 1.4}]
set index 0
foreach entry $tracks {
    foreach net $entry {set ytrack($net) [expr {$ychan + $index * $pitch}]}
    incr index
}
set yp [expr {$ychan + ($index - 1) * $pitch + 1.4 + [height $prow p]}]

# The gate stacks of the two middle pmos face each other across the axis.
halves n 0.6 $nrow
set xp [halves p 1.4 $prow]

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# Hold capacitors flank the axis and refresh capacitors stand outside them.
# The p-side cells are flipped, so every bottom-plate strip faces outward.
# Bottom plates keep 1.2 um from other metal3.

proc mim {side x top bottom flip {xtop {}}} {
    global ytrack tracks
    set yc [expr {$ytrack([lindex $tracks 0]) - 1.5 - $side / 2.0 - 0.2}]
    set inst [place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side] $x $yc]
    set sign 1
    if {$flip} {
        select cell $inst
        sideways
        set sign -1
    }
    pin $bottom [expr {$x + $sign * ($side / 2.0 + 0.67)}] $yc plate
    set xplate [expr {$x - $sign * 0.73}]
    if {$xtop eq {}} {set xtop [clearx [expr {$xplate - $side / 4.0}] [expr {$xplate + $side / 4.0}]]}
    pin $top $xtop $yc plate
    return $xtop
}

set side  7.07
set inner [expr {0.7 + $side / 2.0 + 0.93}]
set outer [expr {$inner + $side + 1.86 + 1.4}]
set xhold    [mim $side [expr {-$inner}] ctrl outp 1]
set xrefresh [mim $side [expr {-$outer}] rcp  rop  1]
mim $side $inner ctrl outn 0 [expr {-$xhold}]
mim $side $outer rcn  ron  0 [expr {-$xrefresh}]
set xedge [expr {$outer + $side / 2.0 + 0.93}]

# -----------------------------------------------------------------------------
# Rails and well
# -----------------------------------------------------------------------------

rect metal1 [expr {-$xedge}] [expr {$yn - 0.6}] $xedge [expr {$yn + 0.115}]
rect metal1 [expr {-$xedge}] [expr {$yp - 0.115}] $xedge [expr {$yp + 0.6}]
rect nwell [expr {-$xp - 0.3}] [expr {$yp - [height $prow p] - 0.3}] [expr {$xp + 0.3}] [expr {$yp + 0.3}]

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
        switch $kind {
            metal2 {
                rect metal2 [expr {$x - 0.13}] $ypin [expr {$x + 0.13}] $y
                via2 $x $y
            }
            metal4 - plate {
                if {$kind eq "metal4"} {stack $x $ypin}
                rect metal4 [expr {$x - 0.15}] $ypin [expr {$x + 0.15}] $y
                via3 $x $y
                lappend climbs [list $x [expr {min($y, $ypin)}] [expr {max($y, $ypin)}] $net]
            }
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
foreach net {outp outn vcm vcmref ctrl phi1 phi1_b phi2 phi2_b} {
    pinlabel $net metal3 [lindex $pins($net) 0 0] $ytrack($net)
}

select top cell
gds write cmfb.gds
quit -noprompt
