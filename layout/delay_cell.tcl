# =============================================================================
# delay_cell.tcl           current-starved delay cell drawn in Magic
# =============================================================================
# The nmos row sits on the vss rail and the pmos row hangs from the vdd rail,
# with metal3 tracks between them. The trim capacitors are 31 units of one
# 1.3 um MIM on a grid of four rows over the nmos row: 16, 8 and 4 units in
# whole columns, 2 and 1 in the top rows of their own columns. Each trim
# switch is one finger of its group's whole width, turned on its side under
# the group. Top plates (x) join on metal4 below the grid, and bottom plates
# join per group above it. The fixed capacitor stands right of the grid.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force delay_cell.gds
load delay_cell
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

# A quarter turn clockwise maps the generator's right edge to the bottom and
# its left edge to the top.
proc placeturned {cell x y} {
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# A pin joins its net's track: a metal2 pin climbs on metal2, a metal4 pin
# stacks up from metal2 and runs on metal4, a plate pin starts on metal4.
proc pin {net x y kind} {
    global pins
    lappend pins($net) [list [ongrid $x] [ongrid $y] $kind]
}

# -----------------------------------------------------------------------------
# Transistor with its guard ring
# -----------------------------------------------------------------------------
# Net a takes the even source/drain strips and net b the odd ones. A net
# equal to the row's rail is strapped to it, and "-" is wired by hand from
# the via kept in spot(NAME,a|b). The gate contacts face the channel.

proc mos {name model w l nf x row a b g} {
    global yn yp spot
    set pitch [expr {$l + 0.29}]
    if {$row eq "n"} {
        set dir 1
        set yrail $yn
        set yc [expr {$yn + $w / 2.0 + 0.63}]
        set ydiff [expr {$yc - 0.155}]
        set gpad 0.275
        set goff 0.42
        set rail vss
        set kind metal2
        set options {topc 1 botc 0 viagb 100}
    } else {
        set dir -1
        set yrail $yp
        set yc [expr {$yp - $w / 2.0 - 0.655}]
        set ydiff [expr {$yc + 0.18}]
        set gpad 0.32
        set goff 0.75
        set rail vdd
        set kind metal4
        set options {topc 0 botc 1 viagt 100}
    }
    place [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 1 {*}$options] $x $yc

    set near [expr {$ydiff + $dir * $w / 2.0}]
    set far  [expr {$ydiff - $dir * $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs($i) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }

    # source and drain strips
    foreach net [list $a $b] first {0 1} side {a b} {
        set group {}
        for {set i $first} {$i <= $nf} {incr i 2} {lappend group $xs($i)}
        if {$net eq $rail} {
            foreach xi $group {rect metal1 [expr {$xi - 0.115}] $far [expr {$xi + 0.115}] $yrail}
            continue
        }
        set ys [expr {$first == 0 ? $far + $dir * 0.16 : $near - $dir * 0.16}]
        foreach xi $group {via1 $xi $ys}
        if {[llength $group] > 1} {
            rect metal2 [lindex $group 0] [expr {$ys - 0.13}] [lindex $group end] [expr {$ys + 0.13}]
        }
        set spot($name,$side) [list [lindex $group 0] $ys [lindex $group end]]
        if {$net ne "-"} {pin $net [lindex $group 0] $ys $kind}
    }

    # gate strap past the last strip
    set yg [expr {$near + $dir * $gpad}]
    set xg [expr {$xs($nf) + $goff}]
    rect metal1 [expr {$xs(0) + $pitch / 2.0}] [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    via1 $xg $yg
    set spot($name,g) [list $xg $yg]
    if {$g ne "-"} {pin $g $xg $yg $kind}
}

# Width of a transistor's ring, outer edge to outer edge
proc span {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.31}]
}

# -----------------------------------------------------------------------------
# Trim switch
# -----------------------------------------------------------------------------
# One finger of width w at minimum length, turned so that the channel runs
# along the row. The ring's strap lies on the vss rail, the source strip
# below the gate is filled down to it, and the drain strip above is lifted
# on metal2. The trim input leaves the gate contact on metal1 past the ring's
# left side, where it is labelled. Returns the drain's y. One finger for the
# whole group keeps the drain junction, and so the off-state residue on the
# bottom plates, in the ratio of the group's units.
#
# With one gate contact the generator centres the ring, not the channel, so
# the cell is placed 0.155 um left of the channel's centre.

proc trimswitch {w x trim} {
    global yn
    set half [expr {$w / 2.0}]
    set yc [expr {$yn + 0.79}]
    placeturned [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 1 topc 0 botc 1 viagr 100] [expr {$x - 0.155}] $yc

    # source to the rail
    rect metal1 [expr {$x - $half}] $yn [expr {$x + $half}] [expr {$yc - 0.22}]

    # drain vias and bar
    set yd [expr {$yc + 0.22}]
    rect metal1 [expr {$x - $half}] [expr {$yd - 0.16}] [expr {$x + $half}] [expr {$yd + 0.16}]
    set count [expr {int(($w - 0.4) / 0.6) + 1}]
    set first [expr {$x - ($count - 1) * 0.3}]
    for {set i 0} {$i < $count} {incr i} {
        via1 [expr {$first + $i * 0.6}] $yd
    }
    rect metal2 [expr {$first - 0.13}] [expr {$yd - 0.16}] [expr {2 * $x - $first + 0.13}] [expr {$yd + 0.16}]

    # trim input
    set xlead [expr {$x - $half - 1.25}]
    rect metal1 $xlead [expr {$yc - 0.115}] [expr {$x - $half - 0.16}] [expr {$yc + 0.115}]
    pinlabel $trim metal1 [expr {$xlead + 0.1}] $yc

    return $yd
}

proc pinlabel {net layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# The generator's MIM array has a column pitch of 4.36 um and a row pitch of
# 2.9 um. Each unit's top plate strip runs 0.73 um left of its column
# centre and its bottom plate strip 1.32 um right of it. The grid's top edge keeps
# 1.3 um below the first track, and its bottom plate bars sit between.

set pitch  0.64
set colx   4.36
set rowy   2.9
set x0     2.0

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set yn 0.0
set ychan [expr {$yn + 1 + 1.26 + 1.4}]
set tracks {{b4 b3 b2 b1 b0} x in out}
set index 0
foreach entry $tracks {
    foreach net $entry {set ytrack($net) [expr {$ychan + $index * $pitch}]}
    incr index
}
set yp [expr {$ychan + ($index - 1) * $pitch + 1.4 + 5 + 1.31}]

# row centre of the lowest grid row
set ygrid [expr {$ychan - 1.47 - 3 * $rowy - 0.85}]
proc column {j} {
    global x0 colx
    return [expr {$x0 + $j * $colx}]
}
proc gridrow {r} {
    global ygrid rowy
    return [expr {$ygrid + $r * $rowy}]
}

# -----------------------------------------------------------------------------
# Trim capacitor grid
# -----------------------------------------------------------------------------
# Each group: net, first column, columns, first row, rows.

set unit [list sky130::sky130_fd_pr__cap_mim_m3_1 w 1.3 l 1.3]
set groups {
    {b4 0 4 0 4}
    {b3 4 2 0 4}
    {b2 6 1 0 4}
    {b1 7 1 2 2}
    {b0 8 1 3 1}
}

set ytopbar  [expr {[gridrow 0] - 1.45 - 0.3}]
set ybotbar  [expr {[gridrow 3] + 1.45 + 0.3}]
set xtopbars {}
foreach group $groups {
    lassign $group net col ncol row nrow
    set xc [expr {([column $col] + [column [expr {$col + $ncol - 1}]]) / 2.0}]
    set yc [expr {([gridrow $row] + [gridrow [expr {$row + $nrow - 1}]]) / 2.0}]
    if {$ncol == 1 && $nrow == 1} {
        place [magic::gencell_makecell {*}$unit] $xc $yc
        set ytop [expr {$yc + 0.79}]
        set ybottom [expr {$yc - 0.455}]
    } else {
        place [magic::gencell_makecell {*}$unit nx $ncol ny $nrow] $xc $yc
        set ytop [expr {$yc + $nrow * 1.45}]
        set ybottom [expr {$yc - $nrow * 1.45}]
    }
    for {set j $col} {$j < $col + $ncol} {incr j} {
        set xt [expr {[column $j] - 0.73}]
        set xb [expr {[column $j] + 1.32}]
        rect metal4 [expr {$xt - 0.26}] [expr {$ytopbar - 0.5}] [expr {$xt + 0.26}] $ybottom
        rect metal4 [expr {$xb - 0.26}] $ytop [expr {$xb + 0.26}] [expr {$ybotbar + 0.5}]
    }
    rect metal4 [expr {[column $col] + 1.06}] $ybotbar [expr {[column [expr {$col + $ncol - 1}]] + 1.58}] [expr {$ybotbar + 0.5}]
}

# fixed capacitor right of the grid, its top edge level with the grid's
set side 5.15
set xfixed [expr {[column 8] + 1.58 + 1.2 + $side / 2.0 + 0.93}]
set yfixed [expr {[gridrow 3] + 0.85 - $side / 2.0 - 0.2}]
place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side] $xfixed $yfixed
set xplate [expr {$xfixed - 0.73}]
rect metal4 [expr {$xplate - 0.26}] [expr {$ytopbar - 0.5}] [expr {$xplate + 0.26}] [expr {$yfixed - 2.0}]
rect metal4 [expr {[column 0] - 0.99}] [expr {$ytopbar - 0.5}] [expr {$xplate + 0.26}] $ytopbar

# Its bottom plate drops to the vss rail under the strip, clear of the top plate.
set xstrip [expr {$xfixed + $side / 2.0 + 0.67}]
via1 $xstrip [expr {$yn - 0.3}]
via2 $xstrip [expr {$yn - 0.3}]

# -----------------------------------------------------------------------------
# Trim switches, each under its group
# -----------------------------------------------------------------------------

set switches {
    {b4 trim4 16}
    {b3 trim3 8}
    {b2 trim2 4}
    {b1 trim1 2}
    {b0 trim0 1}
}
foreach entry $switches group $groups {
    lassign $entry net trim units
    lassign $group - col ncol
    set xd [expr {([column $col] + [column [expr {$col + $ncol - 1}]]) / 2.0}]
    set yd [trimswitch [expr {$units * 0.42}] $xd $trim]
    pin $net $xd $yd metal2

    # the bar's climb at the bottom plate strip nearest the switch
    set best [expr {[column $col] + 1.32}]
    for {set j $col} {$j < $col + $ncol} {incr j} {
        set xb [expr {[column $j] + 1.32}]
        if {abs($xb - $xd) < abs($best - $xd)} {set best $xb}
    }
    pin $net $best [expr {$ybotbar + 0.25}] plate
}

# -----------------------------------------------------------------------------
# Inverters
# -----------------------------------------------------------------------------
# M3 and M4 follow the switches under the fixed capacitor, and the pmos row
# stands over them. p joins M1 and M2 on metal2 below M2's ring.

set xn [expr {[column 8] + 0.79 + 0.5}]
mos M3 $nfet 1 0.15 1 [expr {$xn + [span 0.15 1] / 2.0}] n vss x in
set xn [expr {$xn + [span 0.15 1] + 0.5}]
mos M4 $nfet 1 0.15 1 [expr {$xn + [span 0.15 1] / 2.0}] n vss out x
set xn [expr {$xn + [span 0.15 1]}]

set xp [expr {[column 8] - 2.0}]
set xm1 [expr {$xp + [span 1 3] / 2.0}]
mos M1 $pfet 5 1 3 $xm1 p vdd - -
set xp [expr {$xp + [span 1 3] + 0.5}]
mos M2 $pfet 2 0.15 1 [expr {$xp + [span 0.15 1] / 2.0}] p - x in
set xp [expr {$xp + [span 0.15 1] + 0.5}]
mos M5 $pfet 2 0.15 1 [expr {$xp + [span 0.15 1] / 2.0}] p vdd out x
set xp [expr {$xp + [span 0.15 1]}]

lassign $spot(M1,b) xfirst yjoin xlast
lassign $spot(M2,a) xq yq
rect metal2 $xlast [expr {$yjoin - 0.13}] [expr {$xq + 0.13}] [expr {$yjoin + 0.13}]
rect metal2 [expr {$xq - 0.13}] $yjoin [expr {$xq + 0.13}] $yq
lassign $spot(M1,g) xg yg
pinlabel vbp metal2 $xg $yg

# top plates rise to x from the fixed capacitor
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
pin x [clearx [expr {$xplate - $side / 4.0}] [expr {$xplate + $side / 4.0}]] $yfixed plate

# -----------------------------------------------------------------------------
# Rails and well
# -----------------------------------------------------------------------------

set xend [expr {max($xstrip + 0.5, $xp)}]
rect metal1 0 [expr {$yn - 0.6}] $xend [expr {$yn + 0.115}]
rect metal1 [expr {[column 8] - 2.5}] [expr {$yp - 0.115}] $xend [expr {$yp + 0.6}]
rect nwell [expr {[column 8] - 2.3}] [expr {$yp - 5 - 1.31 - 0.3}] [expr {$xp + 0.3}] [expr {$yp + 0.3}]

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

pinlabel vdd metal1 [expr {$xend - 0.5}] [expr {$yp + 0.25}]
pinlabel vss metal1 0.5 [expr {$yn - 0.25}]
foreach net {in out} {
    pinlabel $net metal3 [lindex $pins($net) 0 0] $ytrack($net)
}

select top cell
gds write delay_cell.gds
quit -noprompt
