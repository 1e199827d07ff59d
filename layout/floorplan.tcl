# =============================================================================
# floorplan.tcl            stage floorplan of the drawn leaves, unwired
# =============================================================================
# The amplifier sits under the south edge of mdac_array, which carries the
# summing nodes and outputs to that edge. The MDAC bootswitches stand over the
# array's north edge, next to its bottom-plate ports, the sub-ADC to the east
# and the boost timer to the west. Each net between leaves gets a wire-length
# estimate from the pins it joins, printed with its capacitance.

file delete -force floorplan.gds
gds readonly true
load floorplan
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Leaves
# -----------------------------------------------------------------------------
proc readleaf {cell} {
    global pins
    set gds [file join [pwd] $cell.gds]
    if {[file exists $gds]} {
        gds read $gds
        load $cell
        select top cell
        box values -1000000 -1000000 1000000 1000000
        select area label
        foreach text [setlabel text] where [setlabel box] {
            lassign $where x0 y0 x1 y1
            set point [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
            if {![info exists pins($cell,$text)] || $point ni $pins($cell,$text)} {
                lappend pins($cell,$text) $point
            }
        }
        select clear
        puts "floorplan: $cell from $gds"
    } else {
        error "$gds is missing: the floorplan reads every drawn leaf"
    }
    load floorplan
}

foreach cell {mdac_array bootswitch amp_core boost_bias cmfb comparator tgate ladder
              delay_cell phase_detector} {
    readleaf $cell
}

# instance name, cell and origin
proc put {name cell x y} {
    global origin master
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    set origin($name) [list $x $y]
    set master($name) $cell
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

put array mdac_array 0 40
put amp   amp_core   0 -1.4
put cmfb  cmfb       -39.75 -22.6
put bias  boost_bias 19.55 -45

# MDAC bootswitches in three columns over the array, the input switches
# sorted by the x of their bottom-plate port and the flip switches above them
set inputs {}
foreach net {bfp bfp bfn bfn bd1p bd2p bd3p bd4p bd5p bd6p bd1n bd2n bd3n bd4n bd5n bd6n} {
    set x 0
    if {[info exists pins(mdac_array,$net)]} {set x [lindex [lindex $pins(mdac_array,$net) 0] 0]}
    lappend inputs [list $net $x]
}
set k 0
set copies {}
foreach item [lsort -real -index 1 $inputs] {
    set net [lindex $item 0]
    set name in_$net
    if {$name in $copies} {set name ${name}_2}
    lappend copies $name
    put $name bootswitch [expr {-34.6 + ($k / 6) * 23.05}] [expr {87.14 + ($k % 6) * 19.07}]
    incr k
}
foreach name {flip_p1 flip_p2 flip_p3 flip_p4} spot {{0 6} {0 7} {1 6} {1 7}} {
    lassign $spot column row
    put $name bootswitch [expr {-34.6 + $column * 23.05}] [expr {87.14 + $row * 19.07}]
}
foreach name {flip_n1 flip_n2 flip_n3 flip_n4} row {4 5 6 7} {
    put $name bootswitch 11.5 [expr {87.14 + $row * 19.07}]
}

# sub-ADC: comparator columns, their input switches and reference gates above,
# the ladder on top
for {set j 1} {$j <= 6} {incr j} {
    set x [expr {55 + ($j - 1) * 30}]
    put cmp$j comparator $x 95
    put sw${j}p bootswitch [expr {$x - 11.05}] 113.04
    put sw${j}n bootswitch [expr {$x - 11.05}] 132.11
    put rf${j}p tgate [expr {$x - 4}] 151.4
    put rf${j}n tgate [expr {$x + 4}] 151.4
}
put ladder ladder 130 173.7

# boost timer: chain of nine cells in three rows, phase detector over tap 8
foreach j {1 2 3 6 5 4 7 8 9} spot {{0 0} {1 0} {2 0} {0 1} {1 1} {2 1} {0 2} {1 2} {2 2}} {
    lassign $spot column row
    put cell$j delay_cell [expr {-215 + $column * 50}] [expr {-60 + $row * 26}]
}
put check phase_detector -141.5 7.5

select top cell
gds write floorplan.gds

# -----------------------------------------------------------------------------
# Wire estimates
# -----------------------------------------------------------------------------
# Capacitance per length of an isolated wire of the named metal over the
# substrate, the last row of each "Metal N OVER 0" table in the kit's
# rules.openrcx.sky130A.nom.calibre (fF/um). A net of more than two pins is
# taken at the half perimeter of its pins' bounding box.

set perum {metal2 0.0466 metal3 0.0437 metal4 0.0467}

# pin of an instance in stage coordinates; low or high picks one of two
# labels of the same net by height
proc pin {name port {pick {}}} {
    global origin master pins
    if {![info exists pins($master($name),$port)]} {error "$name has no pin $port"}
    set points $pins($master($name),$port)
    if {$pick eq "low"}  {set points [list [lindex [lsort -real -index 1 $points] 0]]}
    if {$pick eq "high"} {set points [list [lindex [lsort -real -index 1 $points] end]]}
    lassign [lindex $points 0] x y
    lassign $origin($name) x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

proc estimate {level net metal args} {
    global perum
    set xs {}
    set ys {}
    foreach item $args {
        lassign [pin {*}$item] x y
        lappend xs $x
        lappend ys $y
    }
    set length [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]
                      + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    set cap [expr {$length * [dict get $perum $metal]}]
    puts [format "estimate %-11s %-10s %-6s %7.1f um %6.2f fF  %d pins" \
        $level $net $metal $length $cap [llength $args]]
}

# mdac: bottom plates to their switches, inputs, outputs and clocks
foreach net {bd1p bd2p bd3p bd4p bd5p bd6p bd1n bd2n bd3n bd4n bd5n bd6n} {
    estimate mdac $net metal2 [list array $net] [list in_$net out]
}
foreach side {p n} {
    estimate mdac bf$side metal2 [list array bf$side] [list in_bf$side out] [list in_bf${side}_2 out] \
        [list flip_${side}1 out] [list flip_${side}2 out] [list flip_${side}3 out] [list flip_${side}4 out]
    estimate mdac out$side metal4 [list array out$side high] [list flip_${side}1 in] \
        [list flip_${side}2 in] [list flip_${side}3 in] [list flip_${side}4 in]
    set ends {}
    foreach name [array names master in_*] {
        if {[string index [lindex [split $name _] 1] end] eq $side} {lappend ends [list $name in]}
    }
    estimate mdac vin$side metal3 {*}$ends
}
foreach net {phi1d phi1d_b phi2 phi2_b} group {in_* in_* flip_* flip_*} port {clk clk_b clk clk_b} {
    estimate mdac $net metal3 {*}[lmap name [array names master $group] {list $name $port}]
}

# stage core: the corridor to the amplifier and the input to the sub-ADC
estimate stage_core sump  metal4 {array sump} {amp inn}
estimate stage_core sumn  metal4 {array sumn} {amp inp}
estimate stage_core vresp metal4 {array outp low} {amp outp} {cmfb outp}
estimate stage_core vresn metal4 {array outn low} {amp outn} {cmfb outn}
foreach side {p n} {
    set ends {}
    foreach name [array names master in_*] {
        if {[string index [lindex [split $name _] 1] end] eq $side} {lappend ends [list $name in]}
    }
    for {set j 1} {$j <= 6} {incr j} {lappend ends [list sw$j$side in]}
    estimate stage_core vin$side metal3 {*}$ends
}
set ends {}
for {set j 1} {$j <= 6} {incr j} {lappend ends [list cmp$j vbn]}
estimate stage_core vbn metal3 {bias vbn} {*}$ends

# amplifier: bias lines between its leaves
foreach net {vbp1 vbn1 vcp vcn vbp2 vcma} {
    estimate amplifier $net metal3 [list bias $net] [list amp $net]
}
estimate amplifier vcmref metal3 {bias vcmref} {cmfb vcmref}
estimate amplifier ctrl metal3 {amp ctrl} {cmfb ctrl}

# sub-ADC: comparator inputs and ladder taps
for {set j 1} {$j <= 6} {incr j} {
    estimate sub_adc bp$j metal3 [list sw${j}p out] [list rf${j}p b] [list cmp$j botp]
    estimate sub_adc bn$j metal3 [list sw${j}n out] [list rf${j}n b] [list cmp$j botn]
}
foreach tap {3 5 7 9 11 13} {
    set ends [list [list ladder tap$tap]]
    for {set j 1} {$j <= 6} {incr j} {
        set high [lindex {0 3 5 7 9 11 13} $j]
        if {$high == $tap} {lappend ends [list rf${j}p a]}
        if {16 - $high == $tap} {lappend ends [list rf${j}n a]}
    }
    estimate sub_adc tap$tap metal3 {*}$ends
}

# boost timer: chain taps, starve bias, trim lines and the phase check
for {set j 1} {$j <= 8} {incr j} {
    estimate boost_timer tap$j metal3 [list cell$j out] [list cell[expr {$j + 1}] in]
}
estimate boost_timer vbp metal3 {*}[lmap j {1 2 3 4 5 6 7 8 9} {list cell$j vbp}]
foreach bit {4 3 2 1 0} {
    estimate boost_timer ta$bit metal3 {*}[lmap j {1 2 3 4} {list cell$j trim$bit}]
    estimate boost_timer tb$bit metal3 {*}[lmap j {5 6 7 8 9} {list cell$j trim$bit}]
}
estimate boost_timer arrive8 metal3 {cell8 out} {check arrival}

# -----------------------------------------------------------------------------
# Corridor coupling
# -----------------------------------------------------------------------------
# Each corridor wire drops on metal4 from its array pin to the height of its
# amplifier pin. A summing wire and an output wire couple over the length
# they run side by side, at the kit's metal4 figure for their spacing (the
# "Metal 4 OVER 0" table, fF/um; nothing beyond 3.6 um). The amplifier's
# tracks run from its labelled end to the mirror point about its axis, and a
# summing wire that crosses one couples at the metal4-over-metal2 plane
# figure times the track width.

set coupling {0.3 0.1103 0.6 0.0792 0.75 0.0727 0.9 0.0662 1.05 0.0597 1.2 0.0531
              1.35 0.0465 1.5 0.0429 1.8 0.0385 2.4 0.0297 3.0 0.0253 3.6 0.0}
set overm2 0.0547

proc spacingcap {gap} {
    global coupling
    if {$gap <= 0.3} {return 0.1103}
    foreach {d0 c0} [lrange $coupling 0 end-2] {d1 c1} [lrange $coupling 2 end] {
        if {$gap >= $d0 && $gap <= $d1} {return [expr {$c0 + ($c1 - $c0) * ($gap - $d0) / ($d1 - $d0)}]}
    }
    return 0.0
}

foreach sum {sump sumn} target {inn inp} {
    lassign [pin array $sum] xs ys
    lassign [pin amp $target] xt yt
    foreach out {outp outn} {
        lassign [pin array $out low] xo yo
        lassign [pin amp $out] xa ya
        set parallel [expr {min($ys - $yt, $yo - $ya)}]
        set gap [expr {abs($xs - $xo) - 0.6}]
        set side [expr {$parallel * [spacingcap $gap]}]
        set cross [expr {($xs > $xa && $xs < -$xa && $ya > $yt) ? 0.4 * $overm2 : 0.0}]
        puts [format "coupling %-5s %-5s %5.1f um at %4.2f um %6.3f fF, crossing %5.3f fF" \
            $sum $out $parallel $gap $side $cross]
    }

    # nearest clock pin of the amplifier and the CMFB to the summing wire
    set nearest 1e9
    foreach {name port} {amp phi1 amp phi1_b cmfb phi1 cmfb phi1_b cmfb phi2 cmfb phi2_b} {
        lassign [pin $name $port] xc yc
        set dy [expr {$yc > $ys ? $yc - $ys : ($yc < $yt ? $yt - $yc : 0)}]
        set nearest [expr {min($nearest, abs($xc - $xs) + $dy)}]
    }
    puts [format "coupling %-5s clocks nearest clock pin %5.1f um away %6.3f fF" \
        $sum $nearest [expr {$nearest > 3.6 ? 0.0 : 0.1103}]]
}

quit -noprompt
