# ============================================================================
#  cm10t_array.tcl   Magic generator of the cm10t arrays
# ============================================================================

# The arrays instance the built cm10t from its GDS, which is written out
# unchanged. Row 0 stands as drawn and every odd row is mirrored about the
# horizontal axis, so that the rows share VSS at even row edges and VDD at
# odd ones. Columns abut unmirrored, BLB of one column beside BL of the
# next. A metal 2 strap in a band on each side joins the rails: VDD on the
# left, VSS on the right. WL and WWL continue on metal 1 under the VDD strap
# to the left edge. The lower left corner of the outline is the origin.

# ----------------------------------------------------------------------------
#  Paths
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

# CM10T_BUILD lets a test build the arrays elsewhere.
if {[info exists ::env(CM10T_BUILD)]} {
    set build [file normalize $::env(CM10T_BUILD)]
} else {
    set build [file join $root build]
}
set cell_gds [file join $build gds cm10t.gds]

proc fail {message} {
    puts stderr "cm10t_array.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
#  Arrays and rules (um)
# ----------------------------------------------------------------------------

set rows 16
set arrays {
    cm10t_array16    16
    cm10t_array16x4  4
}

array set rule {
    via.1a   0.150
    via.2    0.170
    via.4a   0.055
    via.5a   0.085
    met1.2   0.140
    met2.2   0.140
}

# Strap band on each side
set cuts       2
set via_long   [expr {$cuts * $rule(via.1a) + ($cuts - 1) * $rule(via.2) + 2 * $rule(via.4a)}]
set via_short  [expr {$rule(via.1a) + 2 * $rule(via.4a)}]
set strap_w    [expr {$via_long + 2 * ($rule(via.5a) - $rule(via.4a))}]
# The via pads are wider than the rails, so they keep a spacing clear of the
# cell edge, and the strap keeps one from the outer bit lines.
set strap_gap  [expr {max($rule(met1.2), $rule(met2.2))}]
set band       [expr {$strap_gap + $strap_w}]
set pin_length 0.500

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

proc at {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc port_label {name layer area index class use} {
    box values {*}[lmap value $area {at $value}]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Area of a port label of the loaded cell, in microns
proc label_area {name} {
    if {[catch {findlabel $name} problem]} {
        fail "the cell has no label $name ($problem)"
    }
    return [lmap value [box values] {string trimright $value um}]
}

# ----------------------------------------------------------------------------
#  The cell
# ----------------------------------------------------------------------------

if {![file readable $cell_gds]} {
    fail "no cell at $cell_gds; build cm10t first"
}

drc off
units microns
snap internal
# Read-only keeps the cell's own GDS for output, and the mask hints give
# Magic's checks the NSDM and NPC that the GDS carries to the cell edges.
gds readonly true
gds maskhints yes
gds read $cell_gds
if {[lsearch [cellname list allcells] cm10t] < 0} {
    fail "$cell_gds holds no cell cm10t"
}

load cm10t -silent
select top cell
box values 0 0 0 0
set bbox [property FIXED_BBOX]
if {[llength $bbox] != 4 || [lindex $bbox 0] != 0 || [lindex $bbox 1] != 0} {
    fail "cm10t has no abutment box at the origin (FIXED_BBOX '$bbox')"
}
set width  [lindex $bbox 2]
set height [lindex $bbox 3]
foreach name {BL BLB WCS WL WWL VDD VSS} {
    set area($name) [label_area $name]
}
lassign $area(VSS) - rail_y1 - rail_y2
set rail_half [expr {($rail_y2 - $rail_y1) / 2}]

# ----------------------------------------------------------------------------
#  Arrays
# ----------------------------------------------------------------------------

file mkdir [file join $build gds] [file join $build lef]

foreach {top columns} $arrays {
    load $top -silent
    select top cell
    erase *
    set core_w   [expr {$columns * $width}]
    set array_w  [expr {$core_w + 2 * $band}]
    set array_h  [expr {$rows * $height}]

    # Tiles
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$band + $c * $width}]
            box values 0 0 0 0
            if {$r % 2 == 0} {
                getcell cm10t child 0 0 parent [at $x] [at [expr {$r * $height}]]
            } else {
                getcell cm10t v child 0 0 parent [at $x] [at [expr {($r + 1) * $height}]]
            }
            identify xrow${r}_col${c}
        }
    }

    # Straps, VDD on the left and VSS on the right
    set strap_x(VDD) [expr {$band - $strap_gap - $strap_w}]
    set strap_x(VSS) [expr {$band + $core_w + $strap_gap}]
    set strap_y1 [expr {-$via_short / 2}]
    set strap_y2 [expr {$array_h + $via_short / 2}]
    foreach net {VDD VSS} {
        set x1 $strap_x($net)
        set x2 [expr {$x1 + $strap_w}]
        rect metal2 $x1 $strap_y1 $x2 $strap_y2
        set first [expr {$net eq "VSS" ? 0 : 1}]
        for {set k $first} {$k <= $rows} {incr k 2} {
            set y [expr {$k * $height}]
            if {$net eq "VDD"} {
                rect metal1 $x1 [expr {$y - $rail_half}] $band [expr {$y + $rail_half}]
            } else {
                rect metal1 [expr {$band + $core_w}] [expr {$y - $rail_half}] $x2 [expr {$y + $rail_half}]
            }
            rect metal1 $x1 [expr {$y - $via_short / 2}] $x2 [expr {$y + $via_short / 2}]
            set vx [expr {($x1 + $x2 - $via_long) / 2}]
            rect via1 $vx [expr {$y - $via_short / 2}] [expr {$vx + $via_long}] [expr {$y + $via_short / 2}]
        }
    }

    # Row lines to the left edge
    for {set r 0} {$r < $rows} {incr r} {
        foreach name {WL WWL} {
            lassign $area($name) - y1 - y2
            if {$r % 2 == 0} {
                set row_y($name,$r) [list [expr {$r * $height + $y1}] [expr {$r * $height + $y2}]]
            } else {
                set row_y($name,$r) [list [expr {($r + 1) * $height - $y2}] [expr {($r + 1) * $height - $y1}]]
            }
            rect metal1 0 {*}[lindex $row_y($name,$r) 0] $band [lindex $row_y($name,$r) 1]
        }
    }

    # Column pins at the lower edge
    for {set c 0} {$c < $columns} {incr c} {
        foreach name {BL BLB WCS} {
            lassign $area($name) x1 - x2 -
            set offset [expr {$band + $c * $width}]
            set column_pin($name,$c) [list [expr {$offset + $x1}] 0 [expr {$offset + $x2}] $pin_length]
            rect metal2 {*}$column_pin($name,$c)
        }
    }

    # Ports, bit-line pairs first
    set index 0
    for {set c 0} {$c < $columns} {incr c} {
        port_label BL$c  metal2 $column_pin(BL,$c)  [incr index] inout signal
        port_label BLB$c metal2 $column_pin(BLB,$c) [incr index] inout signal
    }
    for {set c 0} {$c < $columns} {incr c} {
        port_label WCS$c metal2 $column_pin(WCS,$c) [incr index] input signal
    }
    foreach name {WL WWL} {
        for {set r 0} {$r < $rows} {incr r} {
            lassign $row_y($name,$r) y1 y2
            port_label $name$r metal1 [list 0 $y1 $band $y2] [incr index] input signal
        }
    }
    port_label VDD metal2 [list $strap_x(VDD) $strap_y1 [expr {$strap_x(VDD) + $strap_w}] $strap_y2] \
        [incr index] inout power
    port_label VSS metal2 [list $strap_x(VSS) $strap_y1 [expr {$strap_x(VSS) + $strap_w}] $strap_y2] \
        [incr index] inout ground

    property FIXED_BBOX [format "%.3f %.3f %.3f %.3f" 0 0 $array_w $array_h]

    # Checks
    drc style drc(full)
    drc euclidean on
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why areas} [drc listall why] {
        incr count [llength $areas]
        puts "cm10t_array.tcl: $top: drc: $why at [lrange $areas 0 2]"
    }
    drc off

    # Output
    gds write [file join $build gds $top.gds]
    lef write [file join $build lef $top.lef] -hide
    puts [format "cm10t_array.tcl: %s, %d rows x %d columns, %.3f um x %.3f um = %.1f um2, %d drc errors" \
        $top $rows $columns $array_w $array_h [expr {$array_w * $array_h}] $count]
    if {$count > 0} {
        set failed 1
    }
}

if {[info exists failed]} {
    fail "drc errors in the arrays"
}
quit -noprompt
