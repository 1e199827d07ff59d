# =============================================================================
# comparator.tcl           sub-ADC comparator drawn in Magic
# =============================================================================
# Bands of transistors run from the preamplifier tail down to the latch
# pull-downs, each band symmetric about x = 0 with the topp half at x < 0.
# The preamplifier has its pmos above its nmos, and the latch alternates
# pmos and nmos bands. Source and drain stripes drop to metal2 tracks below
# their band, gates rise to tracks above it, and metal3 columns join a net's
# tracks. The input capacitors lie above the first band.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force comparator.gds
load comparator
drc off
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell child 0 0 parent [um $x] [um $y]]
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

# A track point asks for metal2 at height y reaching x on this net.
proc reach {net x y} {
    global points band_count
    lappend points [list $net $y $x $band_count]
    via via1 $x $y
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
# The generator draws a device centred on its origin with guard 1, topc 1 and
# botc 0: diffusion from 0.475 um above the ring's lower centre line, gate
# contacts above it, stripes at a pitch of l + 0.29 um.

proc is_pmos {model} {
    return [string match *pfet* $model]
}

proc ring_height {model w} {
    return [expr {$w + ([is_pmos $model] ? 1.31 : 1.26)}]
}

proc ring_width {nf l} {
    return [expr {$nf * ($l + 0.29) + 1.14}]
}

# The generator's ring has no metal1: strap both sides down to the body track.
proc tie_ring {x1 x2 height body} {
    global base lower
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - 0.115}] [dict get $lower $body] [expr {$x + 0.115}] [expr {$base + $height - 0.4}]
        rect mcon [expr {$x - 0.085}] [expr {$base + 0.5}] [expr {$x + 0.085}] [expr {$base + $height - 0.5}]
        reach $body $x [dict get $lower $body]
    }
}

# A gate named D is a dummy, tied to the stripe at its end of the row.
proc mos {model w l x stripes gates body} {
    global base lower upper wells
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set height [ring_height $model $w]
    set top [expr {$base + 0.475 + $w}]
    set pad [expr {$top + ([is_pmos $model] ? 0.32 : 0.275)}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 1 topc 1 botc 0]
    place $cell $x [expr {$base + $height / 2.0}]

    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes $k]
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set yt [dict get $lower $net]
        rect m1 [expr {$xs - 0.115}] $yt [expr {$xs + 0.115}] [expr {$base + 0.6}]
        reach $net $xs $yt
    }

    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        set xg [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
        if {$net eq "D"} {
            set xs [expr {$x + (($j == 0 ? 0 : $nf) - $nf / 2.0) * $pitch}]
            rect m1 [expr {min($xs, $xg) - 0.115}] [expr {$top - 0.3}] \
                [expr {max($xs, $xg) + 0.115}] [expr {$pad + 0.115}]
        } else {
            set yt [dict get $upper $net]
            rect m1 [expr {$xg - 0.115}] [expr {$pad - 0.1}] [expr {$xg + 0.115}] $yt
            reach $net $xg $yt
        }
    }

    set half [expr {[ring_width $nf $l] / 2.0}]
    tie_ring [expr {$x - $half}] [expr {$x + $half}] $height $body
    if {[is_pmos $model]} {
        lappend wells [list [expr {$x - $half}] $base [expr {$x + $half}] [expr {$base + $height}]]
    }
}

# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------
# A band lists its tracks below and above the row, one list of nets per
# track; nets sharing a track never overlap in x. Its devices stand left to
# right with 0.5 um between rings, the row centred on x = 0, each given as
# model, w, l, stripe nets and gate nets.

set track_pitch 0.6
set cursor 0.0
set band_count 0
set points {}
set vias {}
set wells {}

proc band {body below above devices} {
    global cursor base lower upper band_count track_pitch
    incr band_count
    set height 0
    set span -0.67
    foreach device $devices {
        lassign $device model w l stripes gates
        set height [expr {max($height, [ring_height $model $w])}]
        set span [expr {$span + [ring_width [llength $gates] $l] + 0.67}]
    }

    set lower [dict create]
    set upper [dict create]
    set ring_top [expr {$cursor - 1.3 - $track_pitch * ([llength $above] - 1)}]
    set base [expr {round(($ring_top - $height) * 200.0) / 200.0}]
    set ring_top [expr {$base + $height}]
    set index 0
    foreach nets $below {
        foreach net $nets {dict set lower $net [expr {$base - 0.5 - $track_pitch * $index}]}
        incr index
    }
    set index 0
    foreach nets $above {
        foreach net $nets {dict set upper $net [expr {$ring_top + 0.5 + $track_pitch * $index}]}
        incr index
    }
    set cursor [expr {$base - 0.7 - $track_pitch * ([llength $below] - 1)}]

    set x [expr {-$span / 2.0}]
    foreach device $devices {
        lassign $device model w l stripes gates
        set width [ring_width [llength $gates] $l]
        mos $model $w $l [expr {$x + $width / 2.0}] $stripes $gates $body
        set x [expr {$x + $width + 0.67}]
    }
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# Each pmos section gets one well over all its rings.
proc well {} {
    global wells
    set xs {}
    set ys {}
    foreach item $wells {
        lassign $item x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    rect nwell [expr {[tcl::mathfunc::min {*}$xs] - 0.265}] [expr {[tcl::mathfunc::min {*}$ys] - 0.265}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.265}] [expr {[tcl::mathfunc::max {*}$ys] + 0.265}]
    set wells {}
}

# -----------------------------------------------------------------------------
# Input capacitors
# -----------------------------------------------------------------------------
# They lie above the preamplifier, away from the latch nets. The generator
# puts the top plate 0.73 um left of its origin and a bottom-plate strip on
# metal4 at the right, so Cp is flipped to keep both strips outside. The
# bottom plates, 0.2 um beyond the top plates, start 3.3 um above the
# highest metal3 of the bands.

set plate_side 11.2
set plate_centre [expr {2.7 + 0.2 + $plate_side / 2.0}]
set plate_origin [expr {0.7 + $plate_side / 2.0 + 0.93}]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $plate_side l $plate_side]
foreach side {-1 1} {
    set instance [place $mim [expr {$side * $plate_origin}] $plate_centre]
    if {$side < 0} {
        select cell $instance
        sideways
    }
}
set strip [expr {$plate_origin + $plate_side / 2.0 + 0.67}]

# -----------------------------------------------------------------------------
# Preamplifier
# -----------------------------------------------------------------------------

# Tail mirror: Mbp is the end finger beside a dummy on pbias, Mtail four
# fingers of the same 4 um unit.
band vdd {vdd tail pbias} {pbias} [list \
    [list $pfet 4 1 {pbias pbias vdd tail vdd tail vdd vdd} {D pbias pbias pbias pbias pbias D}] \
]

# Input pair, four 4 um fingers a side in ABBA units, dummies on tail. An
# empty track keeps topp and topn apart.
band vdd {vdd tail op om} {topp {} topn} [list \
    [list $plvt 4 1 {tail tail om tail op tail op tail om tail tail} \
        {D topp topp topn topn topn topn topp topp D}] \
]
well

# Diode loads, four 0.5 um fingers a side in ABBA units. op takes the end
# units here and om those of the pair, so that each sees one row of dummies;
# the track orders alternate between bands for the same reason.
band vss {vss om op} {op om} [list \
    [list $nfet 0.5 2 {vss vss op vss om vss om vss op vss vss} {D op op om om om om op op D}] \
]

# Cross-coupled loads, two 0.8 um fingers a side
band vss {vss {om op}} {om op} [list \
    [list $nfet 0.8 2 {vss vss om vss op vss vss} {D op op om om D}] \
]

# Top-plate resets and the bias sink
band vss {vss pbias {topp topn} vrst} {phi2 vbn} [list \
    [list $nfet 0.42 0.15 {vrst topp} {phi2}] \
    [list $nfet 2 1 {pbias vss} {vbn}] \
    [list $nfet 0.42 0.15 {topn vrst} {phi2}] \
]

# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------
# The latch nodes xs, xr, ss and rr set the decision time, so their columns
# stay short: the latch pair, its node clears, the pull-ups and the
# pull-downs stand in four low bands, and the output stage and keepers take
# the outer ends of the last two.

# Latch pair on the latch switch, each input two fingers about its drain
band vdd {vdd lt {xs xr}} {{om phi1 op}} [list \
    [list $plvt 6 0.35 {lt xs lt} {om om}] \
    [list $pfet 12 0.15 {lt vdd} {phi1}] \
    [list $plvt 6 0.35 {lt xr lt} {op op}] \
]
well

# Clears of the latch pair drains
band vss {{xs xr} vss} {phi1} [list \
    [list $nfet 0.5 0.15 {xs vss} {phi1}] \
    [list $nfet 0.5 0.15 {vss xr} {phi1}] \
]

# Keepers, output pull-ups, inverters and cross-coupled pull-ups
band vdd {vdd {q sb ss rr rb q_b} {xs xr}} {ss rr {sb rb} {q_b q}} [list \
    [list $pfet 0.42 0.15 {vdd q} {q_b}] \
    [list $pfet 2 0.15 {q vdd} {sb}] \
    [list $pfet 2 0.15 {vdd q} {sb}] \
    [list $pfet 1 0.15 {vdd sb} {ss}] \
    [list $plvt 2 0.35 {xs ss} {rr}] \
    [list $plvt 2 0.35 {rr xr} {ss}] \
    [list $pfet 1 0.15 {rb vdd} {rr}] \
    [list $pfet 2 0.15 {q_b vdd} {rb}] \
    [list $pfet 2 0.15 {vdd q_b} {rb}] \
    [list $pfet 0.42 0.15 {q_b vdd} {q}] \
]
well

# Keepers, output pull-downs, inverters, clears and cross-coupled
# pull-downs. The gate tracks run in the mirror order of the pull-ups, so
# that each latch node has the same neighbours over both bands. An empty
# track keeps phi1 off ss and rr, because its falling edge kicks both nodes
# below ground.
band vss {{sb ss rr rb} vss q_b q} {rr ss {} {q phi1 q_b}} [list \
    [list $nfet 0.42 0.15 {vss q_b} {q}] \
    [list $nfet 2 0.15 {q_b vss} {ss}] \
    [list $nfet 2 0.15 {vss sb} {ss}] \
    [list $nfet 0.5 0.15 {vss ss} {phi1}] \
    [list $nfet 1 0.15 {ss vss} {rr}] \
    [list $nfet 1 0.15 {vss rr} {ss}] \
    [list $nfet 0.5 0.15 {rr vss} {phi1}] \
    [list $nfet 2 0.15 {rb vss} {rr}] \
    [list $nfet 2 0.15 {vss q} {rr}] \
    [list $nfet 0.42 0.15 {q vss} {q_b}] \
]

# The outputs cross once, on their own tracks below the pull-downs.
foreach {net ends} {q {-6 7} q_b {-7 6}} {
    foreach x $ends {lappend points [list $net [dict get $lower $net] $x $band_count]}
}

# -----------------------------------------------------------------------------
# Tracks and columns
# -----------------------------------------------------------------------------
# Every net with a column gets its metal3 column on each listed x, joined by
# via2 to each of its tracks. An entry {x first last} serves only the bands
# first to last, counted from the tail mirror as band 1. topp and topn climb
# on metal4 from their highest track onto the top plates.

# The latch nets reuse the x of preamplifier columns that end above them.
# vdd keeps the top plates off the preamplifier outputs. It leaves x = -2
# and 2 at the latch pair (band 6) and serves the pull-ups from x = -8 and
# 8, so that no supply column runs beside xs or ss, and ss and rr keep
# 1.8 um from phi1. q and q_b have a column on each side: a track of theirs joins
# the columns within its own reach, or else the nearest one.
set columns {
    tail 0 topp -1 topn 1 vdd {{-2 1 6} {2 1 6} {-8 6 9} {8 6 9}}
    om -3 op 3 pbias {-4 4} vss {-5 5}
    phi1 0 ss -1.8 rr 1.8 xs -3 xr 3 sb -4 rb 4 q {-6 7} q_b {-7 6}
}
set split {q q_b}

proc column_list {net band} {
    global columns
    set result {}
    if {![dict exists $columns $net]} {return $result}
    foreach item [dict get $columns $net] {
        lassign [concat $item 1 1000] x first last
        if {$band >= $first && $band <= $last} {lappend result $x}
    }
    return $result
}

proc track_columns {net band xs} {
    global split
    set own [column_list $net $band]
    if {$net ni $split} {return $own}
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set inside {}
    foreach x $own {
        if {$x >= $low && $x <= $high} {lappend inside $x}
    }
    if {[llength $inside]} {return $inside}
    set middle [expr {($low + $high) / 2.0}]
    set best [lindex $own 0]
    foreach x $own {
        if {abs($x - $middle) < abs($best - $middle)} {set best $x}
    }
    return [list $best]
}

set tracks [dict create]
set owner [dict create]
foreach point $points {
    lassign $point net y x band
    dict lappend tracks [list $net $y] $x
    dict set owner [list $net $y] $band
}

# The two nets of a pair on tracks of their own in one band both run as far
# as the longer one, so that each sees the same wire.
set partner {om op op om topp topn topn topp}
set reach_out [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    if {![dict exists $partner $net]} continue
    set own [column_list $net [dict get $owner $key]]
    set pair [list [dict get $owner $key] [lsort [list $net [dict get $partner $net]]]]
    set far [expr {[dict exists $reach_out $pair] ? [dict get $reach_out $pair] : 0}]
    foreach x [concat $xs $own] {set far [expr {max($far, abs($x))}]}
    dict set reach_out $pair $far
}
dict for {key xs} $tracks {
    lassign $key net y
    if {![dict exists $partner $net]} continue
    if {[dict exists $tracks [list [dict get $partner $net] $y]]} continue
    set pair [list [dict get $owner $key] [lsort [list $net [dict get $partner $net]]]]
    set far [dict get $reach_out $pair]
    dict lappend tracks $key [expr {-$far}] $far
}

set spans [dict create]
set extents [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    set own [track_columns $net [dict get $owner $key] $xs]
    set all [concat $xs $own]
    set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    dict lappend extents $y [list $x1 $x2 $net]
    foreach x $own {
        via via2 $x $y
        dict lappend spans [list $net $x] $y
    }
}

# Nets sharing a track must not meet.
dict for {y items} $extents {
    foreach one $items {
        foreach two $items {
            lassign $one a1 a2 n1
            lassign $two b1 b2 n2
            if {$n1 ne $n2 && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                error "nets $n1 and $n2 meet on the track at y = $y"
            }
        }
    }
}

dict for {key ys} $spans {
    set x [lindex $key 1]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# Columns sharing an x must not meet, nor lie closer than the metal3 rules.
dict for {one ys} $spans {
    dict for {two zs} $spans {
        lassign $one n1 x1
        lassign $two n2 x2
        if {$n1 eq $n2 || abs($x1 - $x2) >= 0.8} continue
        if {[tcl::mathfunc::min {*}$ys] < [tcl::mathfunc::max {*}$zs] + 0.8 &&
            [tcl::mathfunc::min {*}$zs] < [tcl::mathfunc::max {*}$ys] + 0.8} {
            error "columns of $n1 and $n2 meet at x = $x1"
        }
    }
}

foreach net {topp topn} side {-1 1} {
    set x [dict get $columns $net]
    set drop [expr {$side * 2.5}]
    set high [tcl::mathfunc::max {*}[dict get $spans [list $net $x]]]
    via via3 $x $high
    rect m4 [expr {$x - $side * 0.2}] [expr {$high - 0.2}] [expr {$drop + $side * 0.2}] [expr {$high + 0.2}]
    rect m4 [expr {$drop - 0.2}] [expr {$high - 0.2}] [expr {$drop + 0.2}] $plate_centre
}

foreach item $vias {paint_via {*}$item}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc pin_label {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

foreach net {vdd vss vbn vrst phi1 phi2 q q_b} {
    set key [lsearch -inline -index 0 [dict keys $tracks] $net]
    set y [lindex $key 1]
    set x [lindex [lsort -real [dict get $tracks $key]] 0]
    pin_label $net met2 $x $y
}

foreach net {botp botn} side {-1 1} {
    set x [expr {$side * $strip}]
    rect m4 [expr {$x - 0.2}] [expr {$plate_centre - 0.2}] [expr {$x + 0.2}] [expr {$plate_centre + 0.2}]
    pin_label $net met4 $x $plate_centre
}

select top cell
gds write comparator.gds
quit -noprompt
