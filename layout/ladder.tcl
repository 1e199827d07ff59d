# =============================================================================
# ladder.tcl               sub-ADC reference ladder drawn in Magic
# =============================================================================
# Sixteen res_high_po units and two dummies stand in one row inside one
# guard ring. Unit k runs from node k-1 to node k, so the units alternate in
# direction and neighbours join head to head on metal1: odd nodes along the
# top, even nodes along the bottom. vrefn and vrefp end on the bottom row.

# Magic exits 0 on a script error, so an old GDS must not survive a failed run.
file delete -force ladder.gds
load ladder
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

proc pin_label {net x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1 0 0 0 c met1
    port make
}

# -----------------------------------------------------------------------------
# Resistor row
# -----------------------------------------------------------------------------
# The generator draws the row centred on its origin at a pitch of w + 0.48
# um. Each body is l - 0.16 um long between heads 2.16 um long, and the
# ring's metal1 strips run 0.565 um beyond the heads.

set width  5.73
set length 9.13
set count  18
set pitch  [expr {$width + 0.48}]
set body   [expr {$length - 0.16}]

set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    l $length nx $count guard 1 viagt 100 viagb 100]
getcell $cell child 0 0 parent 0 0

proc column {k} {
    global count pitch
    return [expr {($k - ($count - 1) / 2.0) * $pitch}]
}

set head [expr {$body / 2.0 + 1.08}]
set ring [expr {$body / 2.0 + 2.725}]

# -----------------------------------------------------------------------------
# Head-to-head links
# -----------------------------------------------------------------------------

for {set node 1} {$node < 16} {incr node} {
    set y [expr {$node % 2 ? $head : -$head}]
    rect m1 [column $node] [expr {$y - 0.6}] [column [expr {$node + 1}]] [expr {$y + 0.6}]
}

# Dummies tie both heads to the ring.
foreach k [list 0 [expr {$count - 1}]] {
    foreach side {-1 1} {
        set x [column $k]
        rect m1 [expr {$x - 1.0}] [expr {$side * $head}] [expr {$x + 1.0}] [expr {$side * $ring}]
    }
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin_label vrefn [column 1] [expr {-$head}]
pin_label vrefp [column 16] [expr {-$head}]
foreach node {3 5 7 9 11 13} {
    pin_label tap$node [expr {([column $node] + [column [expr {$node + 1}]]) / 2.0}] $head
}
pin_label vss [column 0] $ring

select top cell
gds write ladder.gds
quit -noprompt
