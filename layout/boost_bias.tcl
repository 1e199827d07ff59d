# =============================================================================
# boost_bias.tcl           boost bias network drawn in Magic
# =============================================================================
# The nmos row sits on the vss rail and the pmos row hangs from the vdd rail,
# with a channel of metal3 tracks between them, a track for each net or for
# nets that never overlap. nmos pins rise to their track on metal2; pmos
# pins, MIM plates and resistor heads reach theirs on metal4. The MIMs lie
# over the nmos row, where only metal1 and metal2 run.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force boost_bias.gds
load boost_bias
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
# Net a takes the even source/drain strips, net b the odd ones; a net equal
# to the row's rail is strapped to the ring, and "-" is wired by hand. The
# gate contacts face the channel. yrail moves the ring's rail side off the
# row.

proc mos {model w l nf x row a b g {yrail {}}} {
    global yn yp loose
    if {$yrail eq {}} {set yrail [expr {$row eq "n" ? $yn : $yp}]}
    set pitch [expr {$l + 0.29}]
    if {$row eq "n"} {
        set dir 1
        set hy [expr {$w / 2.0 + 0.63}]
        set yc [expr {$yrail + $hy}]
        set ydiff [expr {$yc - 0.155}]
        set gpad 0.275
        set goff 0.42
        set rail vss
        set options {topc 1 botc 0 viagb 100}
    } else {
        set dir -1
        set hy [expr {$w / 2.0 + 0.655}]
        set yc [expr {$yrail - $hy}]
        set ydiff [expr {$yc + 0.18}]
        set gpad 0.32
        set goff 0.75
        set rail vdd
        set options {topc 0 botc 1 viagt 100}
    }
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 1 {*}$options]
    place $cell $x $yc

    set near [expr {$ydiff + $dir * $w / 2.0}]
    set far  [expr {$ydiff - $dir * $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs($i) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }

    # source and drain strips
    foreach net [list $a $b] first {0 1} {
        if {$net eq "-"} {
            lappend loose [list $xs($first) $ydiff]
            continue
        }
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
        pin $net [lindex $group 0] $ys [expr {$row eq "n" ? "metal2" : "metal4"}]
    }

    # gate strap past the last strip
    set yg [expr {$near + $dir * $gpad}]
    set xg [expr {$xs($nf) + $goff}]
    rect metal1 [expr {$xs(0) + $pitch / 2.0}] [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    via1 $xg $yg
    pin $g $xg $yg [expr {$row eq "n" ? "metal2" : "metal4"}]
}

# Width of a transistor's ring, outer edge to outer edge
proc span {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.31}]
}

# Place a row from the left edge; each entry is name model w l nf a b g.
proc row {kind x0 gap devices} {
    set x $x0
    foreach device $devices {
        lassign $device name model w l nf a b g
        set width [span $l $nf]
        mos $model $w $l $nf [expr {$x + $width / 2.0}] $kind $a $b $g
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# Mirror legs from ibias stand side by side in one orientation, as do the
# pd0 mirrors and the reference diodes. The diodes of vcp, vcn, vcmref and
# vcma sit over or near their decoupling MIMs.

set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set pfet  sky130_fd_pr__pfet_01v8
set plvt  sky130_fd_pr__pfet_01v8_lvt

set nrow [list \
    [list MNCP   $nfet 2     1    2 vss     vcp     ibias] \
    [list MIB    $nfet 2     1    1 vss     ibias   ibias] \
    [list MN0    $nfet 2     1    1 vss     pd0     ibias] \
    [list MR1    $nfet 2     1    4 vss     vbp1r   ibias] \
    [list MR1X   $nfet 2.6   1    1 vss     st1     ibias] \
    [list MR2    $nfet 2     1    4 vss     vbp2r   ibias] \
    [list MR2X   $nfet 2     1    1 vss     st2     ibias] \
    [list MVBN   $nfet 2     1    1 vss     vbn     vbn] \
    [list MSA1   $nfet 1     0.15 1 st1     vbp1r   en_slew] \
    [list MSB1   $nfet 1     0.15 1 st1     vdd     slew_b] \
    [list MSA2   $nfet 1     0.15 1 st2     vbp2r   en_settle] \
    [list MSB2   $nfet 1     0.15 1 st2     vdd     settle_b] \
    [list MBP2   $nfet 1     0.15 1 vbp2    vbp2r   en_slew] \
    [list MDCN   $nfet 0.5   2    2 vss     vcn     vcn] \
    [list MDCA   $nlvt 2     1    4 vss     vcma    vcma] \
    [list MDN1   $nfet 2     1    8 vss     r3      vbn1] \
    [list MCN1   $nfet 3.335 1    8 r3      vbn1    vcn] \
    [list MDCM   $nlvt 2     1    4 vss     vcmref  vcmref] \
    [list MIH_N  $nfet 0.42  0.15 1 vss     hsm_b   hsm] \
    [list MNA_N2 $nfet 0.84  0.15 1 vss     na      hsm] \
    [list MNA_N1 $nfet 0.84  0.15 1 na      slew_b  boost] \
    [list MIS_N  $nfet 0.84  0.15 1 vss     en_slew slew_b] \
    [list MNO_N1 $nfet 0.42  0.15 1 vss     en_settle boost] \
    [list MNO_N2 $nfet 0.42  0.15 1 vss     en_settle hsm_b] \
    [list MIT_N  $nfet 0.42  0.15 1 vss     settle_b en_settle] \
]

# MNO_P1 and MNO_P2 meet strip to strip on their series node no.
set prow [list \
    [list MDCP   $plvt 1.1   2    2 vdd     vcp     vcp] \
    [list MP0    $pfet 2     1    2 vdd     pd0     pd0] \
    [list MPV    $pfet 2     1    2 vdd     vbn     pd0] \
    [list MPCN   $pfet 2     1    4 vdd     vcn     pd0] \
    [list MPCM   $pfet 2     1    2 vdd     vcmref  pd0] \
    [list MPCA   $pfet 2     1    2 vdd     vcma    pd0] \
    [list MD1    $pfet 1.25  0.5  8 vdd     r1      vbp1r] \
    [list MF1    $pfet 1.25  0.5 16 vdd     r2      vbp1r] \
    [list MC1    $plvt 3.335 1    4 r1      vbp1r   vcp] \
    [list MCF1   $plvt 3.335 1    8 r2      vbn1    vcp] \
    [list MIH_P  $pfet 0.84  0.15 1 vdd     hsm_b   hsm] \
    [list MNA_P1 $pfet 0.84  0.15 1 vdd     slew_b  boost] \
    [list MNA_P2 $pfet 0.84  0.15 1 vdd     slew_b  hsm] \
    [list MIS_P  $pfet 1.68  0.15 1 vdd     en_slew slew_b] \
    [list MIT_P  $pfet 0.84  0.15 1 vdd     settle_b en_settle] \
    [list MNO_P1 $pfet 1.68  0.15 1 vdd     -       boost] \
    [list MNO_P2 $pfet 1.68  0.15 1 -       en_settle hsm_b] \
]

# Channel tracks from the nmos side up; nets that never overlap share one.
set tracks {
    vdd {ibias boost} {vbn hsm_b} {pd0 hsm} {st1 r3 vbp1} {st2 vbn1} vbp2
    vbp1r vbp2r vcp vcn vcmref vcma {r1 na} r2 en_slew en_settle slew_b
    settle_b
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

set gap    0.5
set pitch  0.64
set x0     2.0

proc height {devices kind} {
    set top 0
    foreach device $devices {
        set w [lindex $device 2]
        set h [expr {$w + ($kind eq "n" ? 1.26 : 1.31)}]
        if {$h > $top} {set top $h}
    }
    return $top
}

set yn 0.0
set loose {}
set ychan [expr {$yn + [height $nrow n] + 1.4}]
set index 0
foreach entry $tracks {
    foreach net $entry {set ytrack($net) [expr {$ychan + $index * $pitch}]}
    incr index
}
set yp [expr {$ychan + ($index - 1) * $pitch + 1.4 + [height $prow p]}]

set xnend [row n $x0 $gap $nrow]
set xpend [row p $x0 $gap $prow]
set xend  [expr {max($xnend, $xpend)}]

# series node of MNO_P1 and MNO_P2
lassign $loose one two
rect metal1 [expr {[lindex $one 0] - 0.115}] [expr {[lindex $one 1] - 0.115}] \
            [expr {[lindex $two 0] + 0.115}] [expr {[lindex $two 1] + 0.115}]

# -----------------------------------------------------------------------------
# Rails and well
# -----------------------------------------------------------------------------

rect metal1 0 [expr {$yn - 0.6}] $xend [expr {$yn + 0.115}]
rect metal1 0 [expr {$yp - 0.115}] $xend [expr {$yp + 0.6}]
rect nwell [expr {$x0 - 0.3}] [expr {$yp - [height $prow p] - 0.3}] [expr {$xpend - $gap + 0.3}] [expr {$yp + 0.3}]

# vdd reaches its track at the left end
via1 1.0 [expr {$yp + 0.25}]
pin vdd 1.0 [expr {$yp + 0.25}] metal4

# -----------------------------------------------------------------------------
# MIM decoupling over the nmos row
# -----------------------------------------------------------------------------
# The cell origin lies 0.73 um right of the top plate centre, and the
# bottom plate rises to metal4 in a strip on the right. Via2 must stay off
# the top plate, so a bottom plate on vss drops to the rail under that strip.
# Other metal3 keeps 1.2 um from a bottom plate.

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

proc mim {side xleft top bottom} {
    global yn ytrack tracks
    set x [expr {$xleft + $side / 2.0 + 0.93}]
    set yc [expr {$ytrack([lindex $tracks 0]) - 1.5 - $side / 2.0 - 0.2}]
    place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side] $x $yc
    set xstrip [expr {$x + $side / 2.0 + 0.67}]
    if {$bottom eq "vss"} {
        via1 $xstrip [expr {$yn - 0.3}]
        via2 $xstrip [expr {$yn - 0.3}]
    } else {
        pin $bottom $xstrip $yc plate
    }
    set xplate [expr {$x - 0.73}]
    pin $top [clearx [expr {$xplate - $side / 4.0}] [expr {$xplate + $side / 4.0}]] $yc plate
    return [expr {$xleft + $side + 1.86 + 1.4}]
}

set xm $x0
foreach {side top bottom} {22 vcp vdd 22 vcn vss 15.8 vcma vss 15.8 vcmref vss} {
    set xm [mim $side $xm $top $bottom]
}

# -----------------------------------------------------------------------------
# Series resistors under the nmos row
# -----------------------------------------------------------------------------
# Drawn at the kit width, each head climbs on metal4 beside the body.

proc resistor {l x a b} {
    global yn
    set yc [expr {$yn - 0.485 - $l / 2.0 - 2.645}]
    place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $l viagt 100] $x $yc
    foreach net [list $a $b] xo {-0.35 0.35} yo {1 -1} {
        set y [expr {$yc + $yo * ($l / 2.0 + 0.9975)}]
        via1 [expr {$x + $xo}] $y
        pin $net [expr {$x + $xo}] $y metal4
    }
}

resistor 17.38 [expr {$xm + 1.4}] vbp1 vbp1r
resistor 20.2  [expr {$xm + 4.8}] vbp2 vbp2r

# -----------------------------------------------------------------------------
# vbp2 diode in its own well beside the resistors
# -----------------------------------------------------------------------------
# MD2 stays one 10 um finger like each load finger it copies; eight fingers of
# 1.25 um shift its threshold and cost 3 deg of slew-state phase margin.

# 1.5 um of substrate lies between the resistor ring and the well.
set xmd2 [expr {$xm + 4.8 + 1.44 + 1.5 + [span 0.5 1] / 2.0}]
set ymd2 [expr {$yn - 2.0}]
mos $pfet 10 0.5 1 $xmd2 p vdd vbp2r vbp2r $ymd2
via1 [expr {$xmd2 - 1.0}] $ymd2
pin vdd [expr {$xmd2 - 1.0}] $ymd2 metal4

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
foreach net {ibias vbn boost hsm vbp1 vbn1 vcp vcn vbp2 vcmref vcma} {
    pinlabel $net metal3 [lindex $pins($net) 0 0] $ytrack($net)
}

select top cell
gds write boost_bias.gds
quit -noprompt
