# =============================================================================
# mdac_array.tcl           MDAC capacitor array and its switches in Magic
# =============================================================================
# A 6 x 6 grid of 125 fF halves, the outer ring dummies. Side p holds the two
# middle rows and side n the two rows outside them, so each side is centred on
# the array. The summing nodes run on metal5 and leave by the south edge,
# which faces the amplifier. Bottom plates drop to metal2 and run north to the
# DAC switches and the ports. A metal4 vss grid lies in every gap between
# halves, so no top plate faces a plate or a route of the other side.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force mdac_array.gds
load mdac_array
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

# vertical or horizontal wire of a given width along a centre line
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x1 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y1 + $half}]
    }
}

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

proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# metal1 up to metal4, with pads large enough on their own
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    via3 $x $y
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc pinlabel {net layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um \
        [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
# The generator centres the bottom plate on the cell origin and puts the top
# plate 0.73 um left of it, with the bottom-plate strip on the right. Every
# half is the same cell without rotation, so the halves match by translation.

set pitchx 11.0
set pitchy 9.5

proc colx {c} {global pitchx; return [expr {($c - 2.5) * $pitchx}]}
proc rowy {r} {global pitchy; return [expr {($r - 2.5) * $pitchy}]}

# half at row,column: name, bottom-plate net, DAC index (0 for feedback)
set halves {
    {2 1 CD1P bd1p 1} {2 2 CFAP bfp 0} {2 3 CD3P bd3p 3} {2 4 CD5P bd5p 5}
    {3 1 CD2P bd2p 2} {3 2 CD4P bd4p 4} {3 3 CFBP bfp 0} {3 4 CD6P bd6p 6}
    {1 1 CD1N bd1n 1} {1 2 CFAN bfn 0} {1 3 CD3N bd3n 3} {1 4 CD5N bd5n 5}
    {4 1 CD2N bd2n 2} {4 2 CD4N bd4n 4} {4 3 CFBN bfn 0} {4 4 CD6N bd6n 6}
}

# Bottom-plate line of a row, from the west: row 1 outermost, so no jog
# crosses a line from below.
proc lineoff {r} {return [expr {4.0 - (4 - $r) * 2.6}]}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.9 l 7.9]
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        place $mim [colx $c] [rowy $r]
    }
}

# -----------------------------------------------------------------------------
# vss grid on metal4
# -----------------------------------------------------------------------------
# Lines lie midway between the strip of one half and the top plate of the
# next, and between rows. Dummies join the grid by both plates.

set gridw  [expr {[colx -1] + 5.65}]
set gride  [expr {[colx 5] + 5.65}]
set grids  [expr {[rowy 0] - $pitchy / 2.0}]
set gridn  [expr {[rowy 5] + $pitchy / 2.0}]

for {set c -1} {$c < 6} {incr c} {
    set x [expr {[colx $c] + 5.65}]
    wire metal4 0.4 $x [expr {$grids - 0.2}] $x [expr {$gridn + 0.2}]
}
for {set r -1} {$r < 6} {incr r} {
    set y [expr {[rowy $r] + $pitchy / 2.0}]
    wire metal4 0.4 [expr {$gridw - 0.2}] $y [expr {$gride + 0.2}] $y
}

for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        if {$r > 0 && $r < 5 && $c > 0 && $c < 5} continue
        set x [colx $c]
        set y [rowy $r]
        rect metal4 [expr {$x - 5.2}] [expr {$y - 0.5}] [expr {$x - 4.4}] [expr {$y + 0.5}]
        rect metal4 [expr {$x + 4.8}] [expr {$y - 0.5}] [expr {$x + 5.5}] [expr {$y + 0.5}]
    }
}

# -----------------------------------------------------------------------------
# Summing nodes on metal5
# -----------------------------------------------------------------------------
# Each row strap runs on over the dummy beyond its last active half, so every
# active half sees the same strap around its plates. Side n turns west to
# its spine over dummy column 0, side p east to its spine over column 5.

set spinen [expr {[colx 0] - 0.73}]
set spinep [expr {[colx 5] - 0.73}]
set ytrack -31.3
set yshield -35.0
set yout -37.5
set ysouth -40.0
set xexit 3.5

foreach r {1 2 3 4} {
    set y [rowy $r]
    if {$r == 1 || $r == 4} {
        wire metal5 3.0 [expr {$spinen - 1.0}] $y [expr {[colx 5] - 4.0}] $y
    } else {
        wire metal5 3.0 [expr {[colx 0] + 4.0}] $y [expr {$spinep + 1.0}] $y
    }
    for {set c 1} {$c < 5} {incr c} {
        foreach dx {-2.2 0 2.2} {via4 [expr {[colx $c] - 0.73 + $dx}] $y}
    }
}

# Reset switches sit at the north end of the spines, in the nmos band.
set ytop    39.0
set yreset  [expr {$ytop - 2.715}]
set ydrain  [expr {$yreset - 0.155}]

foreach spine [list $spinen $spinep] sign {-1 1} {
    wire metal5 2.0 $spine [expr {$ytrack - 1.0}] $spine [expr {$ydrain + 0.71}]
    set xin [expr {$sign * $xexit}]
    wire metal5 2.0 $spine $ytrack [expr {$xin - $sign * 1.0}] $ytrack
    via4 $xin $ytrack
    wire metal4 0.6 $xin $ytrack $xin $ysouth
}

# -----------------------------------------------------------------------------
# Shields and outputs
# -----------------------------------------------------------------------------
# metal5 vss runs outside each spine and below the summing tracks; metal4
# vss lines part the summing exits from each other and from the outputs.
# The outputs only pass through: they run outside the grid from the north
# edge to the south edge.

set shieldw [expr {$spinen - 1.0 - 2.1 - 0.8}]
set shielde [expr {$spinep + 1.0 + 2.1 + 0.8}]
set ynorth  43.2

foreach x [list $shieldw $shielde] {
    wire metal5 1.6 $x [expr {$yshield - 0.8}] $x $ynorth
}
wire metal5 1.6 [expr {$shieldw - 0.8}] $yshield [expr {$shielde + 0.8}] $yshield

for {set r -1} {$r < 6} {incr r} {
    set y [expr {[rowy $r] + $pitchy / 2.0}]
    via4 [expr {$gridw + 0.75}] $y
    via4 [expr {$gride - 2.48}] $y
}

foreach x [list -6.0 [expr {[colx 2] + 5.65}] 6.0] {
    wire metal4 0.6 $x $grids $x $ysouth
    via4 $x $yshield
}

set xoutp [expr {$gridw - 0.2 - 0.4 - 0.3}]
set xoutn [expr {$gride + 0.2 + 0.4 + 0.3}]
foreach x [list $xoutp $xoutn] xend {-8.0 8.0} {
    wire metal4 0.6 $x $yout $x $ynorth
    wire metal4 0.6 [expr {$x - 0.3 * ($xend > 0 ? -1 : 1)}] $yout $xend $yout
    wire metal4 0.6 $xend [expr {$yout + 0.3}] $xend $ysouth
}

# -----------------------------------------------------------------------------
# Bottom plates to metal2
# -----------------------------------------------------------------------------
# Via2 stays on the strip side of each plate, clear of the MIM. Lines run
# north under the plates of their column.

foreach half $halves {
    lassign $half r c name net index
    set x [colx $c]
    set y [rowy $r]
    set xl [expr {$x + [lineoff $r]}]
    via2 [expr {$x + 4.0}] $y
    wire metal2 0.26 $xl $y [expr {$x + 4.0}] $y
    wire metal2 0.26 $xl [expr {$y - 0.13}] $xl $ynorth
    set line($r,$c) $xl
}

# -----------------------------------------------------------------------------
# Switch bands
# -----------------------------------------------------------------------------
# pmos band: vdd rail on the ring bars, sources up to vrefp. nmos band: sources
# down to vrefn, ring bars on the vss rail. The reset fingers are the tallest
# devices, so the band is aligned on the ring tops.

set ypmos   [expr {$ytop - 8.0}]
set ydac    [expr {$ytop - 1.215}]
set xwest   -34.6
set xeast   34.6

wire metal1 0.36 $xwest [expr {$ypmos - 1.72}] $xeast [expr {$ypmos - 1.72}]
wire metal1 0.4 $xwest [expr {$ytop - 6.0}] $xeast [expr {$ytop - 6.0}]
wire metal1 0.4 $xwest [expr {$ytop - 5.4}] $xeast [expr {$ytop - 5.4}]
wire metal1 0.4 $xwest $ytop $xeast $ytop

set pmos  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 guard 1 topc 0 botc 1 viagb 100]
set nmos  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 100]
set reset [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 100]

# DAC switch pair: pmos gate line, nmos gate line, drains on the plate line
proc switches {xd high low} {
    global pmos nmos ypmos ydac ytop ynorth
    place $pmos $xd $ypmos
    wire metal1 0.23 [expr {$xd - 0.22}] [expr {$ypmos + 1.0}] [expr {$xd - 0.22}] [expr {$ytop - 5.8}]
    via1 [expr {$xd + 0.22}] [expr {$ypmos + 0.18}]
    rect metal1 [expr {$xd - 0.7}] [expr {$ypmos - 1.255}] $xd [expr {$ypmos - 1.025}]
    via1 [expr {$xd - 0.7}] [expr {$ypmos - 1.14}]
    wire metal2 0.26 [expr {$xd - 0.7}] [expr {$ypmos - 1.14}] [expr {$xd - 0.7}] $ynorth

    place $nmos $xd $ydac
    wire metal1 0.23 [expr {$xd - 0.22}] [expr {$ytop - 5.6}] [expr {$xd - 0.22}] [expr {$ydac - 0.5}]
    via1 [expr {$xd + 0.22}] [expr {$ydac - 0.155}]
    rect metal1 [expr {$xd - 1.3}] [expr {$ydac + 0.505}] $xd [expr {$ydac + 0.735}]
    via1 [expr {$xd - 1.3}] [expr {$ydac + 0.62}]
    wire metal2 0.26 [expr {$xd - 1.3}] [expr {$ydac + 0.62}] [expr {$xd - 1.3}] $ynorth

    lappend ::gates [list $high [expr {$xd - 0.7}]] [list $low [expr {$xd - 1.3}]]
}

set gates {}
set first 1e9
set last -1e9
foreach half $halves {
    lassign $half r c name net index
    set xd [expr {$line($r,$c) - 0.22}]
    set first [expr {min($first, $xd)}]
    set last  [expr {max($last, $xd)}]
    if {$index == 0} continue
    set side [string index $net end]
    switches $xd ph$side$index pl$side$index
}
rect nwell [expr {$first - 1.055}] [expr {$ypmos - 1.92}] [expr {$last + 1.055}] [expr {$ypmos + 1.92}]

# Reset fingers under each spine, drains joined on metal3 and lifted to it
set yphi 40.0
set resetgates {}
foreach spine [list $spinen $spinep] {
    foreach dx {-3.9 -1.3 1.3 3.9} {
        set xd [expr {$spine + $dx}]
        place $reset $xd $yreset
        wire metal1 0.23 [expr {$xd - 0.22}] [expr {$ytop - 5.6}] [expr {$xd - 0.22}] [expr {$yreset - 2.0}]
        via1 [expr {$xd + 0.22}] $ydrain
        via2 [expr {$xd + 0.22}] $ydrain
        rect metal1 [expr {$xd - 0.7}] [expr {$yreset + 2.005}] $xd [expr {$yreset + 2.235}]
        via1 [expr {$xd - 0.7}] [expr {$yreset + 2.12}]
        wire metal2 0.26 [expr {$xd - 0.7}] [expr {$yreset + 2.12}] [expr {$xd - 0.7}] $yphi
        via2 [expr {$xd - 0.7}] $yphi
        lappend resetgates [expr {$xd - 0.7}]
    }
    wire metal3 0.4 [expr {$spine - 3.9 + 0.22}] $ydrain [expr {$spine + 3.9 + 0.22}] $ydrain
    via3 $spine $ydrain
    via4 $spine $ydrain
}
wire metal3 0.4 [expr {[lindex $resetgates 0] - 0.2}] $yphi [expr {[lindex $resetgates end] + 0.2}] $yphi
wire metal2 0.26 [lindex $resetgates 0] $yphi [lindex $resetgates 0] $ynorth

# vss walls on metal2 to metal4 between each reset and the DAC lines, and the
# outer grid lines carried on between each reset and its output. A metal3
# vss line parts phi1 from the feedback bottom-plate bars above it.
set walls [list [expr {$spinen + 3.9 + 0.875 + 0.06}] [expr {$spinep - 3.9 - 0.875 - 0.67}]]
foreach x $walls {
    wire metal4 0.4 $x $gridn $x [expr {$yphi + 0.8}]
    wire metal3 0.3 $x [expr {$ypmos - 1.5}] $x $ytop
    wire metal2 0.26 $x [expr {$ypmos - 1.5}] $x $ytop
    stack $x $ytop
    via3 $x [expr {$yphi + 0.8}]
}
wire metal3 0.4 [expr {[lindex $resetgates 0] - 0.2}] [expr {$yphi + 0.8}] \
    [expr {[lindex $resetgates end] + 0.2}] [expr {$yphi + 0.8}]
foreach x [list $gridw $gride] {
    wire metal4 0.4 $x $gridn $x $ynorth
}

# Feedback halves share one port per side.
foreach net {bfn bfp} y {41.6 42.4} {
    set xs {}
    foreach half $halves {
        lassign $half r c name hnet index
        if {$hnet eq $net} {lappend xs $line($r,$c)}
    }
    wire metal3 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    foreach x $xs {via2 $x $y}
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pinlabel vdd   metal1 [expr {$xwest + 0.2}] [expr {$ypmos - 1.72}]
pinlabel vrefp metal1 [expr {$xwest + 0.2}] [expr {$ytop - 6.0}]
pinlabel vrefn metal1 [expr {$xwest + 0.2}] [expr {$ytop - 5.4}]
pinlabel vss   metal1 [expr {$xwest + 0.2}] $ytop
pinlabel phi1  metal2 [lindex $resetgates 0] [expr {$ynorth - 0.15}]

foreach item $gates {
    lassign $item net x
    pinlabel $net metal2 $x [expr {$ynorth - 0.15}]
}
set done {}
foreach half $halves {
    lassign $half r c name net index
    if {$net in $done} continue
    lappend done $net
    pinlabel $net metal2 $line($r,$c) [expr {$ynorth - 0.15}]
}

pinlabel outp metal4 $xoutp [expr {$ynorth - 0.15}]
pinlabel outn metal4 $xoutn [expr {$ynorth - 0.15}]
pinlabel outp metal4 -8.0 [expr {$ysouth + 0.15}]
pinlabel outn metal4 8.0 [expr {$ysouth + 0.15}]
pinlabel sumn metal4 [expr {-$xexit}] [expr {$ysouth + 0.15}]
pinlabel sump metal4 $xexit [expr {$ysouth + 0.15}]
pinlabel vss  metal4 [expr {[colx 2] + 5.65}] [expr {$ysouth + 0.15}]

select top cell
gds write mdac_array.gds
quit -noprompt
