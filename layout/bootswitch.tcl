# =============================================================================
# bootswitch.tcl           bootstrapped NMOS switch drawn in Magic
# =============================================================================
# The nmos row sits on the vss rail and the pmos row hangs from the vdd rail,
# with metal3 tracks between them. The substrate nmos and the vdd well stand
# on the left. Mmain, Mtrack, Mfollow and Mprot stand on the right in an
# isolated p-well on bot, a deep n-well on vdd with a bot rail of its own.
# Cboot lies over that well, so its bottom plate faces its own net, and
# Mcharge and Mpass stand above it in an n-well on top, lowered off the vdd
# rail.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force bootswitch.gds
load bootswitch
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
# Transistor with its guard ring
# -----------------------------------------------------------------------------
# Net a takes the left strip and net b the right one. A net equal to the
# ring's own net is strapped to the ring, and "-" is wired by hand from the
# via left in place. The gate contact faces the channel, its via past strip
# b, or past strip a with gleft, reach um beyond the default. yrail is the
# ring's outer edge on the rail side. Every via is kept in spot(NAME,a|b|g).

proc mos {name model w l x row a b g yrail rail gleft reach} {
    global spot
    set pitch [expr {$l + 0.29}]
    if {$row eq "n"} {
        set dir 1
        set yc [expr {$yrail + $w / 2.0 + 0.63}]
        set ydiff [expr {$yc - 0.155}]
        set gpad 0.275
        set goff 0.42
        set options {topc 1 botc 0 viagb 100}
        set kind metal2
    } else {
        set dir -1
        set yc [expr {$yrail - $w / 2.0 - 0.655}]
        set ydiff [expr {$yc + 0.18}]
        set gpad 0.32
        set goff 0.75
        set options {topc 0 botc 1 viagt 100}
        set kind metal4
    }
    place [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 1 {*}$options] $x $yc

    set near [expr {$ydiff + $dir * $w / 2.0}]
    set far  [expr {$ydiff - $dir * $w / 2.0}]
    set xa [expr {$x - $pitch / 2.0}]
    set xb [expr {$x + $pitch / 2.0}]

    # source and drain strips
    foreach net [list $a $b] side {a b} xs [list $xa $xb] ys [list [expr {$far + $dir * 0.16}] [expr {$near - $dir * 0.16}]] {
        if {$net eq $rail} {
            rect metal1 [expr {$xs - 0.115}] $far [expr {$xs + 0.115}] $yrail
            continue
        }
        via1 $xs $ys
        set spot($name,$side) [list $xs $ys]
        if {$net ne "-"} {pin $net $xs $ys $kind}
    }

    # gate strap past strip b, or past strip a
    set yg [expr {$near + $dir * $gpad}]
    set goff [expr {$goff + $reach}]
    set xg [expr {$gleft ? $xa - $goff : $xb + $goff}]
    rect metal1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    via1 $xg $yg
    set spot($name,g) [list $xg $yg]
    if {$g ne "-"} {pin $g $xg $yg $kind}
}

# Width of a transistor's ring, outer edge to outer edge
proc span {l} {
    return [expr {$l + 1.6}]
}

# Place devices from x0 rightward. Each entry is name model w l a b g and
# optionally gleft and reach.
proc row {kind x0 gap yrail rail devices} {
    set x $x0
    foreach device $devices {
        lassign $device name model w l a b g gleft reach
        if {$gleft eq {}} {set gleft 0}
        if {$reach eq {}} {set reach 0}
        set width [span $l]
        mos $name $model $w $l [expr {$x + $width / 2.0}] $kind $a $b $g $yrail $rail $gleft $reach
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

proc height {devices kind} {
    set top 0
    foreach device $devices {
        set h [expr {[lindex $device 2] + ($kind eq "n" ? 1.26 : 1.31)}]
        if {$h > $top} {set top $h}
    }
    return $top
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# gate and top gather on the right, over the isolated well, and the clocks
# and x on the left, so that no climb of gate or top runs beside a fixed
# net. Mprot takes x at strip level from Moff and vdd from the well's tap
# ring, and Mcharge takes vdd from the rail over the top strap. ng must
# fall fast at turn-on, before top rises past gate, so its climbs keep
# clear of clk and gate.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set substrate [list \
    [list Mdis     $nfet 1    0.15 vss   bot   clk_b] \
    [list Mstart   $nfet 0.42 0.15 bot   ng    clk    0 0.6] \
    [list Moff     $nfet 0.42 0.15 vss   x     clk_b] \
]
set isolated [list \
    [list Mprot    $nfet 2    0.15 -     gate  -     1] \
    [list Mfollow  $nfet 0.42 1    bot   ng    gate   1] \
    [list Mtrack   $nfet 0.5  0.15 bot   in    gate] \
    [list Mmain    $nfet 1.5  0.15 in    out   gate] \
]
set vddwell [list \
    [list Mhold    $pfet 0.42 0.15 vdd   x     clk_b] \
    [list Mrelease $pfet 0.42 0.15 vdd   ng    clk    1] \
]
set topwell [list \
    [list Mcharge  $pfet 0.5  0.15 -     top   gate] \
    [list Mpass    $pfet 1    0.15 top   gate  ng     1] \
]

# Channel tracks from the nmos side up, nets of the two sides sharing one
set tracks {ng bot {in x} {out clk} {gate clk_b} top}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# The deep n-well keeps 1.6 um inside its edge clear of the p-well devices,
# past the 1.03 um of n-well ring, and 4.5 um from the top well. The top
# well drops 0.6 um off the vdd rail so that its ring strap stays apart
# from the rail.

set gap    0.5
set pgap   1.0
set pitch  0.64
set x0     2.0
set margin 1.6
set drop   0.6

set yn 0.0
set ychan [expr {$yn + [height [concat $substrate $isolated] n] + 1.4}]
set index 0
foreach entry $tracks {
    foreach net $entry {set ytrack($net) [expr {$ychan + $index * $pitch}]}
    incr index
}
set hp [height [concat $topwell $vddwell] p]
set yp [expr {$ychan + ($index - 1) * $pitch + 1.8 + $hp + $drop}]
set ytopring [expr {$yp - $drop}]

# substrate nmos and the vdd well over them
set xsub [row n $x0 $gap $yn vss $substrate]
set xvdd [row p $x0 $pgap $yp vdd $vddwell]

# isolated well and the top well over it
set xwell [expr {$xsub - $gap + 0.5 + 0.4}]
set xiso [expr {$xwell + $margin}]
set xisoend [row n $xiso $gap $yn bot $isolated]
set xwellend [expr {$xisoend - $gap + $margin}]
set xtopwell [expr {$xiso + 0.5}]
set xtop [row p $xtopwell $pgap $ytopring top $topwell]

set xend [expr {$xwellend + 0.4}]

# -----------------------------------------------------------------------------
# Deep n-well
# -----------------------------------------------------------------------------
# The kit's region draws the well, its n-well ring and an n-tap ring in li.
# The ring's top side takes metal1, which the vdd rail reaches on metal2 at
# the right end.

set ywell0 [expr {$yn - 2.0}]
set ywell1 [expr {$ychan + 0.1}]
box values [ongrid $xwell]um [ongrid $ywell0]um [ongrid $xwellend]um [ongrid $ywell1]um
sky130::deep_nwell_draw

set ytap [expr {$ywell1 + 0.03}]
box values [ongrid [expr {$xwell + 0.5}]]um [ongrid [expr {$ytap - 0.085}]]um [ongrid [expr {$xwellend - 0.5}]]um [ongrid [expr {$ytap + 0.085}]]um
sky130::mcon_draw horz
set xlink [expr {$xwellend - 0.6}]
via1 $xlink $ytap
via1 $xlink [expr {$yp + 0.25}]
rect metal2 [expr {$xlink - 0.13}] $ytap [expr {$xlink + 0.13}] [expr {$yp + 0.25}]

# Mprot gate to the tap ring
lassign $spot(Mprot,g) xg yg
rect metal2 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] $ytap
via1 $xg $ytap

# x from Moff to Mprot at strip level
lassign $spot(Moff,b) xo yo
lassign $spot(Mprot,a) xq yq
rect metal2 [expr {$xo - 0.13}] [expr {min($yo, $yq) - 0.13}] [expr {$xq + 0.13}] [expr {max($yo, $yq) + 0.13}]

# bot rail under the isolated rings, and its climb at the right end
set xbot [expr {$xisoend - $gap + 0.3}]
rect metal1 [expr {$xiso - 0.2}] [expr {$yn - 0.3}] [expr {$xbot + 0.2}] [expr {$yn + 0.115}]
via1 $xbot [expr {$yn - 0.1}]
pin bot $xbot [expr {$yn - 0.1}] metal2

# -----------------------------------------------------------------------------
# Rails and wells
# -----------------------------------------------------------------------------

rect metal1 0 [expr {$yn - 0.6}] [expr {$xsub - $gap + 0.2}] [expr {$yn + 0.115}]
rect metal1 0 [expr {$yp - 0.115}] $xend [expr {$yp + 0.6}]

# Mcharge source over the top strap to the rail
lassign $spot(Mcharge,a) xc yc
via1 $xc [expr {$yp + 0.25}]
rect metal2 [expr {$xc - 0.13}] $yc [expr {$xc + 0.13}] [expr {$yp + 0.25}]

# The top strap leaves the well on the right, clear of the climbs of Mpass.
set xstrap [expr {$xtop - $pgap + 0.8}]
rect metal1 [expr {$xtopwell - 0.2}] [expr {$ytopring - 0.16}] [expr {$xstrap + 0.2}] [expr {$ytopring + 0.115}]
via1 $xstrap [expr {$ytopring - 0.05}]
pin top $xstrap [expr {$ytopring - 0.05}] metal4

set htop [height $topwell p]
set hvdd [height $vddwell p]
rect nwell [expr {$xtopwell - 0.3}] [expr {$ytopring - $htop - 0.3}] [expr {$xtop - $pgap + 0.3}] [expr {$ytopring + 0.3}]
rect nwell [expr {$x0 - 0.3}] [expr {$yp - $hvdd - 0.3}] [expr {$xvdd - $pgap + 0.3}] [expr {$yp + 0.3}]

# -----------------------------------------------------------------------------
# Boot capacitor over the isolated well
# -----------------------------------------------------------------------------
# The cell origin lies 0.73 um right of the top plate centre, and the
# bottom plate rises to metal4 in a strip on the right. Other metal3 keeps
# 1.2 um from the bottom plate.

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

set side 5.5
set xcap [expr {($xwell + $xwellend) / 2.0}]
set ycap [expr {$ychan - 1.5 - $side / 2.0 - 0.2}]
place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side] $xcap $ycap
pin bot [expr {$xcap + $side / 2.0 + 0.67}] $ycap plate
set xplate [expr {$xcap - 0.73}]
pin top [clearx [expr {$xplate - $side / 4.0}] [expr {$xplate + $side / 4.0}]] $ycap plate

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

pinlabel vdd metal1 0.5 [expr {$yp + 0.25}]
pinlabel vss metal1 0.5 [expr {$yn - 0.25}]
foreach net {in out clk clk_b} {
    pinlabel $net metal3 [lindex $pins($net) 0 0] $ytrack($net)
}

select top cell
gds write bootswitch.gds
quit -noprompt
