# =============================================================================
# amp_core.tcl             layout of the two-stage amplifier core
# =============================================================================

load amp_core
drc off

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {device name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

# Vias are painted last, so that no later metal covers a cut.
proc via {cut x y} {
    global vias
    lappend vias [list $cut $x $y]
}

proc paint_via {cut x y} {
    set layers {via1 {m1 m2 0.16 0.13} via2 {m2 m3 0.2 0.16} via3 {m3 m4 0.2 0.16}}
    lassign [dict get $layers $cut] below above pad half
    foreach layer [list $below $above] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A track point asks for met2 at height y reaching x on this net.
proc reach {net x y} {
    global points
    lappend points [list $net $y $x]
    via via1 $x $y
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# Offsets are from the centre line of the generator's tap ring, as it draws a
# device with guard 1, topc 1 and botc 0. Source and drain stripes drop to
# met2 tracks below the ring, gates rise to met2 tracks above it.

# Dummy finger at each end shorted to the source, units of two fingers
# sharing a drain between them
proc fingers {source pattern units} {
    set stripes [list $source $source]
    set gates {D}
    foreach unit [split $pattern ""] {
        lassign [dict get $units $unit] gate drain
        lappend gates $gate $gate
        lappend stripes $drain $source
    }
    lappend gates D
    lappend stripes $source
    return [list $stripes $gates]
}

# Gate contact centre above the diffusion
proc gate_offset {device} {
    return [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
}

proc ring_height {device w} {
    return [expr {$w + [gate_offset $device] + 0.985}]
}

proc ring_width {nf l} {
    return [expr {$nf * ($l + 0.29) + 1.14}]
}

# The generator's ring has no met1: strap both sides down to the body track.
proc tie_ring {x1 x2 y height body} {
    global level
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - 0.115}] [dict get $level $body] [expr {$x + 0.115}] [expr {$y + $height - 0.4}]
        rect mcon [expr {$x - 0.085}] [expr {$y + 0.5}] [expr {$x + 0.085}] [expr {$y + $height - 0.5}]
        reach $body $x [dict get $level $body]
    }
}

proc mos {name device x y l w stripes gates body} {
    global level
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set height [ring_height $device $w]
    set top [expr {$y + 0.475 + $w}]
    set pad [expr {$top + [gate_offset $device]}]
    place $device $name $x $y w $w l $l nf $nf guard 1 topc 1 botc 0

    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes $k]
        set xs [expr {$x + 0.57 + $k * $pitch}]
        set yt [dict get $level $net]
        rect m1 [expr {$xs - 0.115}] $yt [expr {$xs + 0.115}] [expr {$y + 0.6}]
        reach $net $xs $yt
    }

    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        set xg [expr {$x + 0.57 + ($j + 0.5) * $pitch}]
        if {$net eq "D"} {
            set xs [expr {$x + 0.57 + ($j == 0 ? 0 : $nf) * $pitch}]
            rect m1 [expr {min($xs, $xg) - 0.115}] [expr {$top - 0.3}] \
                [expr {max($xs, $xg) + 0.115}] [expr {$pad + 0.115}]
        } else {
            set yt [dict get $level $net]
            rect m1 [expr {$xg - 0.115}] [expr {$pad - 0.1}] [expr {$xg + 0.115}] $yt
            reach $net $xg $yt
        }
    }

    tie_ring $x [expr {$x + [ring_width $nf $l]}] $y $height $body
}

proc centred_row {name device l w source pattern units} {
    global base
    lassign [fingers $source $pattern $units] stripes gates
    set x [expr {-[ring_width [llength $gates] $l] / 2.0}]
    mos $name $device $x $base $l $w $stripes $gates $source
}

# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------
# Bands run from vdd down to the Miller network, each symmetric about x = 0
# with the p half at x < 0. A band lists its tracks below and above the row,
# one list of nets per track; nets sharing a track never overlap in x.

set cursor 0.0
set points {}
set vias {}

proc band {height below above} {
    global cursor base level
    set level [dict create]
    set ring_top [expr {$cursor - 1.3 - 0.6 * ([llength $above] - 1)}]
    set base [expr {round(($ring_top - $height) * 200.0) / 200.0}]
    set ring_top [expr {$base + $height}]
    set index 0
    foreach nets $below {
        foreach net $nets {dict set level $net [expr {$base - 0.5 - 0.6 * $index}]}
        incr index
    }
    set index 0
    foreach nets $above {
        foreach net $nets {dict set level $net [expr {$ring_top + 0.5 + 0.6 * $index}]}
        incr index
    }
    set cursor [expr {$base - 0.7 - 0.6 * ([llength $below] - 1)}]
}

# Second-stage loads
band [ring_height pfet 10] {vdd outp outn} {vbp2}
centred_row load sky130_fd_pr__pfet_01v8 0.5 10 vdd ABBAABBA \
    {A {vbp2 outp} B {vbp2 outn}}

# Folding sources and CMFB current source
band [ring_height pfet 1.25] {vdd sp sn ctail} {vbp1}
centred_row source sky130_fd_pr__pfet_01v8 0.5 1.25 vdd CCABBAABBAABBACC \
    {A {vbp1 sp} B {vbp1 sn} C {vbp1 ctail}}

# Tail: 19 fingers, so the right dummy sits between two tail columns
band [ring_height pfet 1.25] {vdd tail} {vbp1}
set stripes [list vdd vdd]
for {set k 0} {$k < 9} {incr k} {lappend stripes tail vdd}
lappend stripes tail tail
set gates [concat D [lrepeat 19 vbp1] D]
mos tail sky130_fd_pr__pfet_01v8 [expr {-[ring_width 21 0.5] / 2.0}] $base 0.5 1.25 \
    $stripes $gates vdd

# Input pair in its own well on tail
band [ring_height pfet 6] {tail fp fn} {inp inn}
centred_row pair sky130_fd_pr__pfet_01v8_lvt 0.5 6 tail ABBAABBA \
    {A {inp fp} B {inn fn}}

# CMFB steering pair and dump in the ctail well
band [ring_height pfet 4] {ctail fp fn vss} {vcma ctrl}
centred_row steer sky130_fd_pr__pfet_01v8_lvt 0.5 4 ctail CCCCABBAABBAABCCCC \
    {A {vcma fp} B {vcma fn} C {ctrl vss}}

# PMOS cascodes and the PMOS halves of the reset switches
band [ring_height pfet 5] {vdd {sp sn} xp xn outp outn} {vcp phi1_b}
set cascode [ring_width 4 1]
mos mpc1 sky130_fd_pr__pfet_01v8_lvt [expr {-5.12 - $cascode}] $base 1 5 \
    {sp xp sp xp sp} {vcp vcp vcp vcp} vdd
mos mpc2 sky130_fd_pr__pfet_01v8_lvt 5.12 $base 1 5 \
    {sn xn sn xn sn} {vcp vcp vcp vcp} vdd
mos msop sky130_fd_pr__pfet_01v8_lvt -3.32 $base 0.35 4 \
    {outp outn outp} {phi1_b phi1_b} vdd
mos msxp sky130_fd_pr__pfet_01v8_lvt 0.9 $base 0.35 4 {xp xn} {phi1_b} vdd

# NMOS cascodes and the NMOS halves of the reset switches
band [ring_height nfet 5] {vss {fp fn} xp xn outp outn} {vcn phi1}
mos mnc1 sky130_fd_pr__nfet_01v8 [expr {-4.28 - $cascode}] $base 1 5 \
    {fp xp fp xp fp} {vcn vcn vcn vcn} vss
mos mnc2 sky130_fd_pr__nfet_01v8 4.28 $base 1 5 \
    {fn xn fn xn fn} {vcn vcn vcn vcn} vss
mos mson sky130_fd_pr__nfet_01v8_lvt -2.48 $base 0.15 4 {outp outn} {phi1} vss
mos msxn sky130_fd_pr__nfet_01v8_lvt 0.9 $base 0.15 2 {xp xn} {phi1} vss

# Bottom sinks
band [ring_height nfet 2] {vss fp fn} {vbn1}
centred_row sink sky130_fd_pr__nfet_01v8 1 2 vss ABBAABBAABBA \
    {A {vbn1 fp} B {vbn1 fn}}

# Second-stage drivers
band [ring_height nfet 4] {vss outp outn} {xp xn}
centred_row driver sky130_fd_pr__nfet_01v8 0.5 4 vss ABBAABBA \
    {A {xp outp} B {xn outn}}

# -----------------------------------------------------------------------------
# Miller network
# -----------------------------------------------------------------------------
# Each nulling resistor sits on its xp/xn column; its lower end climbs to met4
# and drops onto the top plate of the capacitor below. The capacitor generator
# adds a bottom-plate strip on its right, so cc1 is flipped to keep both
# strips on the outside.

band 8.49 {vss} {}
set miller_base $base
foreach side {-1 1} resistor {rz1 rz2} capacitor {cc1 cc2} net {xp xn} {
    set centre [expr {2.0 * $side}]
    set rx [expr {$centre - 1.27}]
    place sky130_fd_pr__res_high_po_1p41 $resistor $rx $base l 3.2
    tie_ring $rx [expr {$rx + 2.54}] $base 8.49 vss

    set upper [expr {$base + 6.84}]
    set lower [expr {$base + 1.65}]
    lappend points [list $net $upper $centre]
    via via1 $centre $upper
    via via1 $centre $lower
    via via2 $centre $lower
    via via3 $centre $lower
    rect m3 [expr {$centre - 0.2}] [expr {$lower - 0.4}] [expr {$centre + 0.2}] [expr {$lower + 0.4}]

    set plate_top [expr {$base - 2.3}]
    set cx [expr {$side < 0 ? -1.405 - 14.11 : 1.405}]
    place sky130_fd_pr__cap_mim_m3_1 $capacitor $cx [expr {$plate_top - 12.65}] w 12.25 l 12.25
    if {$side < 0} {
        select cell $capacitor
        sideways
    }
    rect m4 [expr {$centre - 0.2}] [expr {$plate_top - 3.0}] [expr {$centre + 0.2}] [expr {$lower + 0.2}]
}

# -----------------------------------------------------------------------------
# Tracks and columns
# -----------------------------------------------------------------------------
# Every net with a column gets its met3 column on each listed x, joined by
# via2 to each of its tracks. Outputs run on into the capacitor plates.

set columns {
    tail 0 fp -1 fn 1 xp -2 xn 2 outp -3 outn 3 sp -4 sn 4
    ctail {-5 5} vbp1 {-6 6} vdd {-7 7} vss {-8 8}
}

set tracks [dict create]
foreach point $points {
    lassign $point net y x
    dict lappend tracks [list $net $y] $x
}

set spans [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    set own [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}]
    set all [concat $xs $own]
    rect m2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.2}] [expr {$y + 0.2}]
    foreach x $own {
        via via2 $x $y
        dict lappend spans $net $y
    }
}

dict for {net ys} $spans {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in {outp outn}} {set low [expr {$miller_base - 2.7}]}
    foreach x [dict get $columns $net] {
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}

foreach item $vias {paint_via {*}$item}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set ports {vdd vss inp inn outp outn ctrl vbp1 vbn1 vcp vcn vbp2 vcma phi1 phi1_b}
foreach net $ports {
    set key [lsearch -inline -index 0 [dict keys $tracks] $net]
    set y [lindex $key 1]
    set x [lindex [lsort -real [dict get $tracks $key]] 0]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1 0 0 0 c met2
    port make
}

select top cell
gds write amp_core.gds
quit -noprompt
