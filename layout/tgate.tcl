# =============================================================================
# tgate.tcl                transmission gate drawn in Magic
# =============================================================================
# The nmos hangs above the vss rail and the pmos below the vdd rail, gate
# contacts facing each other across four metal3 tracks. Net a takes the
# left strip of both devices and net b the right one.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force tgate.gds
load tgate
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

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

set yn 0.0
set wn 2
set wp 4
set ln 0.15
set lp 0.35
set pitch 0.64

# nmos ring on the rail, gate contact on top
set ycn [expr {$yn + $wn / 2.0 + 0.63}]
place [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $wn l $ln nf 1 guard 1 topc 1 botc 0 viagb 100] 0 $ycn
set ndiff [expr {$ycn - 0.155}]
set ntop  [expr {$ndiff + $wn / 2.0}]

# four tracks: en, a, b, en_b from the nmos side up
set ytrack(en)   [expr {$yn + $wn + 1.26 + 1.4}]
set ytrack(a)    [expr {$ytrack(en) + $pitch}]
set ytrack(b)    [expr {$ytrack(en) + 2 * $pitch}]
set ytrack(en_b) [expr {$ytrack(en) + 3 * $pitch}]

# pmos ring from the rail, gate contact at the bottom
set yp  [expr {$ytrack(en_b) + 1.4 + $wp + 1.31}]
set ycp [expr {$yp - $wp / 2.0 - 0.655}]
place [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $wp l $lp nf 1 guard 1 topc 0 botc 1 viagt 100] 0 $ycp
set pdiff [expr {$ycp + 0.18}]
set pbottom [expr {$pdiff - $wp / 2.0}]

# -----------------------------------------------------------------------------
# Strips and gates to their tracks
# -----------------------------------------------------------------------------
# nmos pins rise on metal2, and pmos pins come down on metal4 from a stack.

set xna [expr {-($ln + 0.29) / 2.0}]
set xpa [expr {-($lp + 0.29) / 2.0}]

proc rise {x ypin net} {
    global ytrack
    rect metal2 [expr {$x - 0.13}] $ypin [expr {$x + 0.13}] $ytrack($net)
    via2 $x $ytrack($net)
}

proc drop {x ypin net} {
    global ytrack
    stack $x $ypin
    rect metal4 [expr {$x - 0.15}] $ypin [expr {$x + 0.15}] $ytrack($net)
    via3 $x $ytrack($net)
}

# nmos strips a and b, gate strap past strip b
set ys [expr {$ntop - 0.16}]
via1 $xna $ys
rise $xna $ys a
via1 [expr {-$xna}] $ys
rise [expr {-$xna}] $ys b
set yg [expr {$ntop + 0.275}]
set xg [expr {-$xna + 0.42}]
rect metal1 0 [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
via1 $xg $yg
rise $xg $yg en

# pmos strips a and b, gate strap past strip a on the other side. The
# stacks of a and b stand 1 um apart in y to keep their metal3 pads apart.
set ys [expr {$pbottom + 0.16}]
via1 $xpa $ys
drop $xpa $ys a
via1 [expr {-$xpa}] [expr {$ys + 1.0}]
drop [expr {-$xpa}] [expr {$ys + 1.0}] b
set yg [expr {$pbottom - 0.32}]
set xg [expr {$xpa - 0.75}]
rect metal1 0 [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
via1 $xg $yg
drop $xg $yg en_b

# -----------------------------------------------------------------------------
# Tracks, rails and ports
# -----------------------------------------------------------------------------

set xedge 1.6
foreach net {en a b en_b} {
    rect metal3 [expr {-$xedge}] [expr {$ytrack($net) - 0.17}] $xedge [expr {$ytrack($net) + 0.17}]
}
rect metal1 [expr {-$xedge}] [expr {$yn - 0.6}] $xedge [expr {$yn + 0.115}]
rect metal1 [expr {-$xedge}] [expr {$yp - 0.115}] $xedge [expr {$yp + 0.6}]

proc pinlabel {net layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

pinlabel vdd metal1 0 [expr {$yp + 0.25}]
pinlabel vss metal1 0 [expr {$yn - 0.25}]
foreach net {en a b en_b} {
    pinlabel $net metal3 [expr {-$xedge + 0.3}] $ytrack($net)
}

select top cell
gds write tgate.gds
quit -noprompt
