# ============================================================================
#  cm10t.tcl   Magic generator of the cm10t bit cell
# ============================================================================

# The cell is drawn under the ordinary logic rules of sky130A, with the origin
# at the lower left corner of its abutment box. VSS runs along y = 0 and VDD
# along the top edge, both centred on the edge, so that a row mirrored about
# the horizontal axis shares them. The access devices AL and AR stand as
# vertical columns in the lower corners and share their bit-line contact with
# that mirrored row.

# ----------------------------------------------------------------------------
#  Paths
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

# CM10T_SIZING and CM10T_BUILD let a test build a variant elsewhere.
if {[info exists ::env(CM10T_SIZING)]} {
    set sizing_file [file normalize $::env(CM10T_SIZING)]
} else {
    set sizing_file [file join $root sizing cm10t.toml]
}
if {[info exists ::env(CM10T_BUILD)]} {
    set build [file normalize $::env(CM10T_BUILD)]
} else {
    set build [file join $root build]
}

proc fail {message} {
    puts stderr "cm10t.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
#  Design rules (um)
# ----------------------------------------------------------------------------

# Magic 8.3 offers no query of rule values, so they are kept here under the
# names of the SKY130 design rules.
array set rule {
    poly.1a      0.150
    poly.2       0.210
    poly.4       0.075
    poly.5       0.055
    poly.7       0.250
    poly.8       0.130
    difftap.2    0.420
    difftap.3    0.270
    difftap.8    0.180
    difftap.9    0.340
    difftap.10   0.180
    licon.1      0.170
    licon.5a     0.040
    licon.5c     0.060
    licon.7      0.120
    licon.8      0.050
    licon.8a     0.080
    licon.9      0.235
    licon.11     0.055
    licon.14     0.190
    li.1         0.170
    li.3         0.170
    li.5         0.080
    ct.1         0.170
    met1.1       0.140
    met1.2       0.140
    met1.4       0.030
    met1.5       0.060
    via.1a       0.150
    via.4a       0.055
    met2.1       0.140
    nsd.2        0.380
    nsd.5a       0.125
    nsd.10b      0.07011
    npc.5a       0.100
}

# Values derived from the rules
set cut      $rule(licon.1)
set gate_gap $rule(licon.11)
set end_gap  [expr {$rule(licon.5a) + $cut + $gate_gap}]
set pad_x    [expr {$cut + 2 * $rule(licon.8)}]
set via      [expr {$rule(via.1a) + 2 * $rule(via.4a)}]
set tap_long [expr {$cut + 2 * $rule(licon.7)}]
set tap_short [expr {2 * ceil(max($cut, $rule(nsd.10b) / $tap_long) / 0.01 - 1e-6) * 0.005}]
set rail     [expr {$rule(ct.1) + 2 * $rule(met1.4)}]

# ----------------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------------

if {![file readable $sizing_file]} {
    fail "no sizing file at $sizing_file"
}
set handle [open $sizing_file r]
set sizing_text [read $handle]
close $handle

foreach device {PL NL PR NR AL AR WOL WIL WOR WIR} {
    set pattern "(?n)^\\s*$device\\s*=\\s*\\{\\s*w\\s*=\\s*(\[0-9.\]+)\\s*,\\s*l\\s*=\\s*(\[0-9.\]+)\\s*\\}"
    if {![regexp $pattern $sizing_text -> device_w device_l]} {
        fail "device $device is missing from $sizing_file"
    }
    if {$device_w < $rule(difftap.2) - 1e-9 || $device_l < $rule(poly.1a) - 1e-9} {
        fail "device $device has w = $device_w, l = $device_l; the cell needs\
              w >= $rule(difftap.2) and l >= $rule(poly.1a)"
    }
    set w($device) $device_w
    set l($device) $device_l
}

# ----------------------------------------------------------------------------
#  Drawing helpers
# ----------------------------------------------------------------------------

# Manufacturing grid, 5 nm
proc up {value} {
    return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
}

proc down {value} {
    return [expr {floor($value / 0.005 + 1e-6) * 0.005}]
}

proc at {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# Vertical clearance of two corners dx apart
proc corner {distance dx} {
    if {$dx >= $distance} {
        return 0.0
    }
    return [expr {sqrt($distance * $distance - $dx * $dx)}]
}

# Diffusion between two gates, stepped back by poly.4 from the lower one
proc region {layer x1 x2 y0 left right} {
    global rule
    set low [expr {min($left, $right)}]
    set high [expr {max($left, $right)}]
    rect $layer $x1 $y0 $x2 [expr {$y0 + $low}]
    if {$high > $low} {
        if {$left > $right} {
            rect $layer $x1 $y0 [expr {$x2 - $rule(poly.4)}] [expr {$y0 + $high}]
        } else {
            rect $layer [expr {$x1 + $rule(poly.4)}] $y0 $x2 [expr {$y0 + $high}]
        }
    }
}

# Contacted region width
proc contacted {left right} {
    global rule cut gate_gap
    set width [expr {$cut + 2 * $gate_gap}]
    if {abs($left - $right) > 1e-9} {
        set width [expr {max($width, $rule(poly.7) + $rule(poly.4))}]
    }
    return [up $width]
}

# Uncontacted region width
proc uncontacted {left right} {
    global rule
    set width $rule(poly.2)
    if {abs($left - $right) > 1e-9} {
        set width [expr {max($width, $rule(poly.7) + $rule(poly.4))}]
    }
    return [up $width]
}

# Contact li, li.5 at both ends
proc li_over {x1 y1 x2 y2} {
    global rule
    rect locali $x1 [expr {$y1 - $rule(li.5)}] $x2 [expr {$y2 + $rule(li.5)}]
}

# Property values in microns
proc hint {values} {
    return [join [lmap value $values {format %.3f $value}]]
}

# Port label over an area
proc port_label {name layer area index class use} {
    box values {*}[lmap value $area {at $value}]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Net label at a point
proc node_label {name layer x y} {
    box values [at $x] [at $y] [at $x] [at $y]
    label $name c $layer
}

# ----------------------------------------------------------------------------
#  Floorplan, x
# ----------------------------------------------------------------------------

set half_diff [expr {$rule(difftap.3) / 2}]
set half_li   [expr {$rule(li.3) / 2}]
set riser_in  [expr {$half_li + $rule(li.1)}]

# Access columns, clear of the bit-line risers
set access_q_left [expr {$riser_in + $rule(li.3)}]
foreach {side device} {left AL right AR} {
    set inner($side) [up [expr {max($half_diff + $w($device), $access_q_left + $cut + $rule(licon.5a))}]]
}

# Main strip, left to right
set x0 [up [expr {max($half_diff, $inner(left) + $rule(poly.4) - $end_gap - $l(WOL) - [uncontacted $w(WOL) $w(WIL)])}]]
set gate(WOL) [up [expr {$x0 + $end_gap}]]
set gate(WIL) [expr {$gate(WOL) + $l(WOL) + [uncontacted $w(WOL) $w(WIL)]}]
set gate(NR)  [expr {$gate(WIL) + $l(WIL) + [contacted $w(WIL) $w(NR)]}]
set centre(NR) [expr {$gate(NR) + $l(NR) / 2}]
set contact(BL) [expr {$x0 + $rule(licon.5a)}]
set contact(Q)  [expr {$gate(WIL) + $l(WIL) + $gate_gap}]
set path(Q)     [up [expr {$contact(BL) + $cut + $rule(li.3)}]]
set access(AL,x1) [expr {$inner(left) - $w(AL)}]
set access(AL,x2) $inner(left)
set pad(WWL) [up [expr {max($path(Q) + $rule(li.1) + $rule(li.3), $access(AL,x2) + $rule(licon.14))}]]

# Middle region, also holding the VDD contact and the gap pad
set middle [expr {max([contacted $w(NR) $w(NL)] + ($l(NR) + $l(NL)) / 2, \
                      [contacted $w(PR) $w(PL)] + ($l(PR) + $l(PL)) / 2, \
                      $pad_x / 2 + $rule(poly.2) + $l(NL) / 2)}]
# The middle region widens until the word-line pads fit beside the VSS
# column.
set extra 0.0
while 1 {
    set centre(NL) [up [expr {$centre(NR) + $middle + $extra}]]
    set gate(NL)  [expr {$centre(NL) - $l(NL) / 2}]
    set gate(WIR) [expr {$gate(NL) + $l(NL) + [contacted $w(NL) $w(WIR)]}]
    set gate(WOR) [expr {$gate(WIR) + $l(WIR) + [uncontacted $w(WIR) $w(WOR)]}]
    set strip_end [expr {$gate(WOR) + $l(WOR) + $end_gap}]
    set x_right [expr {max($half_diff, $inner(right) + $rule(poly.4) - $end_gap - $l(WOR) - [uncontacted $w(WIR) $w(WOR)])}]
    set width [up [expr {$strip_end + $x_right}]]

    set contact(VSS) [down [expr {($gate(NR) + $l(NR) + $gate(NL)) / 2 - $cut / 2}]]
    set contact(QB)  [expr {$gate(NL) + $l(NL) + $gate_gap}]
    set contact(BLB) [expr {$strip_end - $rule(licon.5a) - $cut}]
    set path(QB) [down [expr {$contact(BLB) - $rule(li.3) - $rule(li.1)}]]
    set access(AR,x1) [expr {$width - $inner(right)}]
    set access(AR,x2) [expr {$width - $inner(right) + $w(AR)}]

    set tap_x1 [expr {$contact(VSS) - $rule(licon.7)}]
    set tap_x2 [expr {$tap_x1 + $tap_long}]
    set pad(WL) [up [expr {max($tap_x2 + $rule(licon.9), $contact(VSS) + $cut + $rule(li.3))}]]

    set deficit [expr {max(0.0, \
        $pad(WL) + $cut + $rule(licon.14) - $access(AR,x1), \
        $pad(WL) + $cut + $rule(li.3) - $path(QB), \
        $pad(WWL) + $cut + $rule(li.3) - $contact(VSS))}]
    if {$deficit < 1e-6} {
        break
    }
    set extra [expr {$extra + 2 * [up $deficit]}]
}

# Pull-up gates on the pull-down columns
set centre(PR) $centre(NR)
set centre(PL) $centre(NL)
set gate(PR) [expr {$centre(PR) - $l(PR) / 2}]
set gate(PL) [expr {$centre(PL) - $l(PL) / 2}]

# Pull-up contact columns
set contact(Qp)  [expr {$gate(PR) - $gate_gap - $cut}]
set contact(VDD) [down [expr {($gate(PR) + $l(PR) + $gate(PL)) / 2 - $cut / 2}]]
set contact(QBp) [expr {$gate(PL) + $l(PL) + $gate_gap}]
set p_left  [expr {$contact(Qp) - $rule(licon.5a)}]
set p_right [expr {$contact(QBp) + $cut + $rule(licon.5a)}]

# ----------------------------------------------------------------------------
#  Floorplan, y
# ----------------------------------------------------------------------------

# Lower corners
set tap_top [expr {$tap_short / 2}]
set wl_y [up [expr {max($cut / 2 + $gate_gap, $tap_top + $rule(poly.5))}]]
# The WL pad keeps half a spacing from the mirrored row below.
set wl_pad_y1 [expr {$rule(poly.2) / 2}]
set wl_cut_y [up [expr {max($wl_pad_y1 + $rule(licon.8), $half_li + $rule(li.5))}]]
set wl_pad_y2 [expr {$wl_cut_y + $cut + $rule(licon.8)}]
foreach device {AL AR} {
    set access($device,q) [expr {$wl_y + $l($device) + $gate_gap}]
    set access($device,top) [expr {$access($device,q) + $cut + $rule(licon.5c)}]
}
# Both columns end at the same height, which keeps one NSDM gap to check.
set access_top [expr {max($access(AL,top), $access(AR,top))}]
set access(AL,top) $access_top
set access(AR,top) $access_top

# WWL line under the strip
set wwl_y [up [expr {max($wl_y + max($l(AL), $l(AR)), $wl_pad_y2) + $rule(poly.2)}]]
set wwl_top [expr {$wwl_y + $rule(poly.1a)}]
set wwl_pad_top [expr {$wwl_y + $pad_x}]

# Word lines on metal 1
set rail_half [expr {$rail / 2}]
set m1_wl_y [expr {$rail_half + $rule(met1.2)}]
set m1_wl_top [expr {$m1_wl_y + $rail}]
set m1_wwl_y [up [expr {max($m1_wl_top + $rule(met1.2), $wwl_y + $rule(licon.8) - $rule(met1.4))}]]
set m1_wwl_top [expr {$m1_wwl_y + $rail}]

# Strip bottom
set wwl_pad_x2 [expr {$pad(WWL) + $cut + $rule(licon.8a)}]
set wwl_li_top [expr {$m1_wwl_y + $rule(met1.4) + $cut}]
set ys [expr {$wwl_top + $rule(poly.8) + $rule(poly.2)}]
set wwl_pad_x1 [expr {$pad(WWL) - $rule(licon.8a)}]
set ys [expr {max($ys, $wwl_pad_top + $rule(poly.8) + [corner $rule(poly.2) [expr {$gate(NR) - $wwl_pad_x2}]])}]
set ys [expr {max($ys, $wwl_pad_top + $rule(poly.8) + [corner $rule(poly.2) [expr {$wwl_pad_x1 - $gate(WOL) - $l(WOL)}]])}]
set ys [expr {max($ys, $wwl_li_top + $rule(li.3) + $rule(li.5) - $rule(licon.5c))}]
set ys [expr {max($ys, $access_top + $rule(difftap.3))}]
set ys [up $ys]

# Magic closes NSDM gaps below 0.37 um (grow and shrink by 0.185 in the
# tech file) and leaves wider ones, so a gap between the access columns
# and the strip must not fall between that and nsd.2.
set nsdm_close 0.37
set nsdm_gap [expr {$ys - $access_top - 2 * $rule(nsd.5a)}]
if {$nsdm_gap > $nsdm_close - 1e-6 && $nsdm_gap < $rule(nsd.2)} {
    set ys [up [expr {$ys + $rule(nsd.2) - $nsdm_gap}]]
}

set strip_w [expr {max($w(WOL), $w(WIL), $w(NR), $w(NL), $w(WIR), $w(WOR))}]
set n_top [expr {$ys + $strip_w}]

# Gap pad on NR, tying QB
set nr_cut_y [expr {$n_top + $rule(licon.14)}]
set nr_pad_y1 [expr {$nr_cut_y - $rule(licon.8a)}]
set nr_pad_y2 [expr {$nr_cut_y + $cut + $rule(licon.8a)}]
set nr_li_x1 [expr {$centre(NR) - $cut / 2}]
set qp_li_gap [expr {$nr_li_x1 - ($contact(Qp) + $cut)}]

# Strip contacts, clear of the gap pad
set pad_dx(Q)   [expr {$nr_li_x1 - ($contact(Q) + $cut)}]
set pad_dx(VSS) [expr {$contact(VSS) - ($nr_li_x1 + $cut)}]
foreach {name left right} [list BL WOL WOL Q WIL NR VSS NR NL QB NL WIR BLB WOR WOR] {
    set y2 [expr {$ys + min($w($left), $w($right)) - $rule(licon.5c)}]
    if {$name in {Q VSS}} {
        set y2 [expr {min($y2, $nr_pad_y1 - [corner $rule(li.3) $pad_dx($name)] - $rule(li.5))}]
    }
    set strip_contact($name) [list [expr {$ys + $rule(licon.5c)}] [down $y2]]
}

# Write-select pads beside the pull-up strip
set cap_top [expr {$n_top + $rule(poly.8)}]
set wo_dx [expr {min($gate(WIL) - ($gate(WOL) + $l(WOL) / 2 + $pad_x / 2), \
                     ($gate(WOR) + $l(WOR) / 2 - $pad_x / 2) - ($gate(WIR) + $l(WIR)))}]
set strip_li_top [expr {max([lindex $strip_contact(BL) 1], [lindex $strip_contact(Q) 1], \
                            [lindex $strip_contact(QB) 1], [lindex $strip_contact(BLB) 1]) + $rule(li.5)}]
set wo_pad_y1 [up [expr {max($n_top + $rule(licon.14) - $rule(licon.8a), \
                             $cap_top + [corner $rule(poly.2) $wo_dx], \
                             $strip_li_top + $rule(li.3))}]]
set wo_cut_y [expr {$wo_pad_y1 + $rule(licon.8a)}]
set wo_pad_y2 [expr {$wo_cut_y + $cut + $rule(licon.8a)}]

# WCS strap under the VDD strap
set wcs_y1 [expr {$wo_cut_y - $rule(met1.4)}]
set wcs_y2 [expr {$wcs_y1 + $rule(met1.1)}]

# Pull-up strip
set p_y [expr {max($nr_cut_y + $cut + $rule(licon.9), \
                   $n_top + $rule(difftap.9) + $rule(difftap.8), \
                   $nr_pad_y2 + [corner $rule(li.3) $qp_li_gap] + $rule(li.5) - $rule(licon.5c), \
                   $wcs_y2 + $rule(met1.2) + $rule(met1.5) - $rule(licon.5c))}]
set p_y [up $p_y]
set pmos_w [expr {max($w(PR), $w(PL))}]
set p_top [expr {$p_y + $pmos_w}]

# PL pad, tying Q
set pl_cut_x [up [expr {$p_right + $rule(licon.9)}]]
set pl_pad_y1 [up [expr {$wo_pad_y2 + $rule(poly.2)}]]
set pl_cut_y [expr {$pl_pad_y1 + $rule(licon.8a)}]
set jog_y1 [expr {$p_top + $rule(poly.4)}]
set jog_y2 [expr {$jog_y1 + $rule(poly.1a)}]
set jog_y2 [expr {max($jog_y2, $pl_cut_y + $cut + $rule(licon.8a))}]

# Q line over the pull-up strip
set pmos_li_top [expr {$p_y + $rule(licon.5c) + $cut + $rule(li.5)}]
set q_top_y [up [expr {$pmos_li_top + $rule(li.3)}]]
set q_top_y2 [expr {$q_top_y + $rule(li.1)}]

# N-tap beside the pull-up strip
set tap_n_x2 [down [expr {$p_left - $rule(difftap.3)}]]
set tap_n_x1 [expr {$tap_n_x2 - $tap_long}]
set tap_n_y1 [up [expr {max($p_y - $rule(difftap.8) + $rule(difftap.10), \
                            $n_top + 2 * $rule(nsd.5a) + $rule(nsd.2), \
                            $wo_cut_y + $cut + $rule(licon.14), \
                            $wo_pad_y2 + $rule(li.3) - ($tap_short - $cut) / 2)}]]
set tap_n_y2 [expr {$tap_n_y1 + $tap_short}]

# Top edge
set height [expr {max($jog_y2 + $rule(poly.2) / 2, $q_top_y2 + $half_li, \
                      $p_top + $rule(difftap.8), $tap_n_y2 + $rule(difftap.10))}]
set height [up $height]

# ----------------------------------------------------------------------------
#  Cell
# ----------------------------------------------------------------------------

drc off
load cm10t -silent
units microns
snap internal
select top cell
erase *

# ----------------------------------------------------------------------------
#  Access columns and the WL line
# ----------------------------------------------------------------------------

foreach {device side} {AL left AR right} {
    set x1 $access($device,x1)
    set x2 $access($device,x2)
    set cx [expr {($x1 + $x2) / 2}]
    rect ndiff $x1 [expr {-$cut / 2 - $rule(licon.5a)}] $x2 $access($device,top)
    rect ndiffc [expr {$cx - $cut / 2}] [expr {-$cut / 2}] [expr {$cx + $cut / 2}] [expr {$cut / 2}]
    if {$side eq "left"} {
        set qx [expr {$x2 - $rule(licon.5a) - $cut}]
    } else {
        set qx [expr {$x1 + $rule(licon.5a)}]
    }
    set access($device,qx) $qx
    rect ndiffc $qx $access($device,q) [expr {$qx + $cut}] [expr {$access($device,q) + $cut}]
    rect poly [expr {$x1 - $rule(poly.8)}] $wl_y [expr {$x2 + $rule(poly.8)}] [expr {$wl_y + $l($device)}]
}

# Each WL gate keeps its own length, and the line between the columns takes
# the larger one so that it leaves no notch.
set wl_x1 [expr {$access(AL,x2) + $rule(poly.8)}]
set wl_x2 [expr {$access(AR,x1) - $rule(poly.8)}]
rect poly 0 $wl_y [expr {$access(AL,x1) - $rule(poly.8)}] [expr {$wl_y + $l(AL)}]
rect poly $wl_x1 $wl_y $wl_x2 [expr {$wl_y + max($l(AL), $l(AR))}]
rect poly [expr {$access(AR,x2) + $rule(poly.8)}] $wl_y $width [expr {$wl_y + $l(AR)}]

# WL pad
rect poly [expr {$pad(WL) - $rule(licon.8a)}] $wl_pad_y1 [expr {$pad(WL) + $cut + $rule(licon.8a)}] $wl_pad_y2
rect polycont $pad(WL) $wl_cut_y [expr {$pad(WL) + $cut}] [expr {$wl_cut_y + $cut}]
rect locali $pad(WL) [expr {$wl_cut_y - $rule(li.5)}] [expr {$pad(WL) + $cut}] [expr {$m1_wl_y + $rule(met1.4) + $cut}]
rect mcon $pad(WL) [expr {$m1_wl_y + $rule(met1.4)}] [expr {$pad(WL) + $cut}] [expr {$m1_wl_y + $rule(met1.4) + $cut}]
rect metal1 0 $m1_wl_y $width $m1_wl_top

# Bit-line risers along the cell edges
set strip_li_bottom [expr {$ys + $rule(licon.5c) - $rule(li.5)}]
foreach {device x1 x2 contact_x} [list \
        AL $half_li $riser_in $contact(BL) \
        AR [expr {$width - $riser_in}] [expr {$width - $half_li}] $contact(BLB)] {
    set cx [expr {($access($device,x1) + $access($device,x2)) / 2}]
    rect locali [expr {min($x1, $cx - $cut / 2 - $rule(li.5))}] [expr {-$cut / 2}] \
                [expr {max($x2, $cx + $cut / 2 + $rule(li.5))}] [expr {$cut / 2}]
    rect locali $x1 [expr {-$cut / 2}] $x2 [expr {$strip_li_bottom + $rule(li.1)}]
    rect locali [expr {min($x1, $contact_x)}] $strip_li_bottom [expr {max($x2, $contact_x + $cut)}] \
                [expr {$strip_li_bottom + $rule(li.1)}]
}

# ----------------------------------------------------------------------------
#  WWL line and its pad
# ----------------------------------------------------------------------------

rect poly [expr {min($gate(WIL), $wwl_pad_x1)}] $wwl_y [expr {$gate(WIR) + $l(WIR)}] $wwl_top
rect poly [expr {$pad(WWL) - $rule(licon.8a)}] $wwl_y [expr {$pad(WWL) + $cut + $rule(licon.8a)}] $wwl_pad_top
set wwl_cut_y [expr {$wwl_y + $rule(licon.8)}]
rect polycont $pad(WWL) $wwl_cut_y [expr {$pad(WWL) + $cut}] [expr {$wwl_cut_y + $cut}]
rect locali $pad(WWL) [expr {$wwl_cut_y - $rule(li.5)}] [expr {$pad(WWL) + $cut}] \
            [expr {max($wwl_cut_y + $cut + $rule(li.5), $wwl_li_top)}]
rect mcon $pad(WWL) [expr {$m1_wwl_y + $rule(met1.4)}] [expr {$pad(WWL) + $cut}] $wwl_li_top
rect metal1 0 $m1_wwl_y $width $m1_wwl_top

# ----------------------------------------------------------------------------
#  Main strip
# ----------------------------------------------------------------------------

set edges [list \
    BL  $x0                               $gate(WOL)  $w(WOL) $w(WOL) \
    WOL $gate(WOL)                        [expr {$gate(WOL) + $l(WOL)}] $w(WOL) $w(WOL) \
    SQ  [expr {$gate(WOL) + $l(WOL)}]     $gate(WIL)  $w(WOL) $w(WIL) \
    WIL $gate(WIL)                        [expr {$gate(WIL) + $l(WIL)}] $w(WIL) $w(WIL) \
    Q   [expr {$gate(WIL) + $l(WIL)}]     $gate(NR)   $w(WIL) $w(NR) \
    NR  $gate(NR)                         [expr {$gate(NR) + $l(NR)}] $w(NR) $w(NR) \
    VSS [expr {$gate(NR) + $l(NR)}]       $gate(NL)   $w(NR) $w(NL) \
    NL  $gate(NL)                         [expr {$gate(NL) + $l(NL)}] $w(NL) $w(NL) \
    QB  [expr {$gate(NL) + $l(NL)}]       $gate(WIR)  $w(NL) $w(WIR) \
    WIR $gate(WIR)                        [expr {$gate(WIR) + $l(WIR)}] $w(WIR) $w(WIR) \
    SQB [expr {$gate(WIR) + $l(WIR)}]     $gate(WOR)  $w(WIR) $w(WOR) \
    WOR $gate(WOR)                        [expr {$gate(WOR) + $l(WOR)}] $w(WOR) $w(WOR) \
    BLB [expr {$gate(WOR) + $l(WOR)}]     $strip_end  $w(WOR) $w(WOR)]
foreach {name x1 x2 left right} $edges {
    region ndiff $x1 $x2 $ys $left $right
    set span($name) [list $x1 $x2 [expr {min($left, $right)}]]
}

# Contacts of the strip
foreach name {BL Q VSS QB BLB} {
    lassign $strip_contact($name) y1 y2
    rect ndiffc $contact($name) $y1 [expr {$contact($name) + $cut}] $y2
    li_over $contact($name) $y1 [expr {$contact($name) + $cut}] $y2
}

# Write-device columns and caps
foreach device {WOL WOR} {
    rect poly $gate($device) [expr {$ys - $rule(poly.8)}] [expr {$gate($device) + $l($device)}] $wo_pad_y2
    set cx [expr {$gate($device) + $l($device) / 2}]
    rect poly [expr {$cx - $pad_x / 2}] $wo_pad_y1 [expr {$cx + $pad_x / 2}] $wo_pad_y2
    set wo_cut($device) [expr {$cx - $cut / 2}]
    rect polycont $wo_cut($device) $wo_cut_y [expr {$wo_cut($device) + $cut}] [expr {$wo_cut_y + $cut}]
    rect locali $wo_cut($device) $wo_pad_y1 [expr {$wo_cut($device) + $cut}] $wo_pad_y2
    rect mcon $wo_cut($device) $wo_cut_y [expr {$wo_cut($device) + $cut}] [expr {$wo_cut_y + $cut}]
    rect metal1 [expr {$wo_cut($device) - $rule(met1.5)}] [expr {$wo_cut_y - $rule(met1.4)}] \
                [expr {$wo_cut($device) + $cut + $rule(met1.5)}] [expr {$wo_cut_y + $cut + $rule(met1.4)}]
}
foreach device {WIL WIR} {
    rect poly $gate($device) $wwl_y [expr {$gate($device) + $l($device)}] [expr {$ys + $w($device) + $rule(poly.8)}]
}

# ----------------------------------------------------------------------------
#  Q side paths of AL and AR
# ----------------------------------------------------------------------------

set join_y2 [expr {[lindex $strip_contact(Q) 1] + $rule(li.5)}]
set join_y1 [expr {$join_y2 - $rule(li.1)}]
foreach {device node lane} [list AL Q $path(Q) AR QB $path(QB)] {
    set qx $access($device,qx)
    set qy $access($device,q)
    rect locali $qx [expr {$qy - $rule(li.5)}] [expr {$qx + $cut}] [expr {$qy + $cut + $rule(li.5)}]
    rect locali [expr {min($qx, $lane)}] [expr {$qy - $rule(li.5)}] \
                [expr {max($qx + $cut, $lane + $rule(li.1))}] [expr {$qy + $cut + $rule(li.5)}]
    set y2 [expr {$node eq "Q" ? $join_y2 : [lindex $strip_contact(QB) 1] + $rule(li.5)}]
    rect locali $lane $qy [expr {$lane + $rule(li.1)}] $y2
    rect locali [expr {min($lane, $contact($node))}] [expr {$y2 - $rule(li.1)}] \
                [expr {max($lane + $rule(li.1), $contact($node) + $cut)}] $y2
}

# ----------------------------------------------------------------------------
#  VSS, p-tap and rail
# ----------------------------------------------------------------------------

rect psubdiff $tap_x1 [expr {-$tap_short / 2}] $tap_x2 [expr {$tap_short / 2}]
rect psubdiffcont $contact(VSS) [expr {-$cut / 2}] [expr {$contact(VSS) + $cut}] [expr {$cut / 2}]
rect locali [expr {$contact(VSS) - $rule(li.5)}] [expr {-$cut / 2}] [expr {$contact(VSS) + $cut + $rule(li.5)}] [expr {$cut / 2}]
rect locali $contact(VSS) [expr {-$cut / 2}] [expr {$contact(VSS) + $cut}] [lindex $strip_contact(VSS) 0]
rect mcon $contact(VSS) [expr {-$cut / 2}] [expr {$contact(VSS) + $cut}] [expr {$cut / 2}]
rect metal1 0 [expr {-$rail_half}] $width $rail_half

# ----------------------------------------------------------------------------
#  Pull-down and pull-up gate columns, gap pad
# ----------------------------------------------------------------------------

set nr_pad_x1 [expr {$centre(NR) - $pad_x / 2}]
rect poly $gate(NR) [expr {$ys - $rule(poly.8)}] [expr {$gate(NR) + $l(NR)}] $nr_pad_y2
rect poly $nr_pad_x1 $nr_pad_y1 [expr {$nr_pad_x1 + $pad_x}] $nr_pad_y2
rect poly $gate(PR) $nr_pad_y1 [expr {$gate(PR) + $l(PR)}] [expr {$p_top + $rule(poly.8)}]
rect polycont $nr_li_x1 $nr_cut_y [expr {$nr_li_x1 + $cut}] [expr {$nr_cut_y + $cut}]
rect locali $nr_li_x1 $nr_pad_y1 [expr {$nr_li_x1 + $cut}] $nr_pad_y2

set nl_join [down [expr {($n_top + $p_y) / 2}]]
rect poly $gate(NL) [expr {$ys - $rule(poly.8)}] [expr {$gate(NL) + $l(NL)}] [expr {$nl_join + $rule(poly.1a)}]
rect poly $gate(PL) $nl_join [expr {$gate(PL) + $l(PL)}] $jog_y2

# PL jog and pad
set pl_pad_x1 [expr {$pl_cut_x - $rule(licon.8)}]
set pl_pad_x2 [expr {$pl_cut_x + $cut + $rule(licon.8)}]
rect poly $gate(PL) $jog_y1 $pl_pad_x2 $jog_y2
rect poly $pl_pad_x1 $pl_pad_y1 $pl_pad_x2 $jog_y2
rect polycont $pl_cut_x $pl_cut_y [expr {$pl_cut_x + $cut}] [expr {$pl_cut_y + $cut}]

# ----------------------------------------------------------------------------
#  Pull-up strip
# ----------------------------------------------------------------------------

foreach {name x1 x2 left right} [list \
        Qp  $p_left                        $gate(PR) $w(PR) $w(PR) \
        PR  $gate(PR)                      [expr {$gate(PR) + $l(PR)}] $w(PR) $w(PR) \
        VDD [expr {$gate(PR) + $l(PR)}]    $gate(PL) $w(PR) $w(PL) \
        PL  $gate(PL)                      [expr {$gate(PL) + $l(PL)}] $w(PL) $w(PL) \
        QBp [expr {$gate(PL) + $l(PL)}]    $p_right  $w(PL) $w(PL)] {
    region pdiff $x1 $x2 $p_y $left $right
}
set pc_y1 [expr {$p_y + $rule(licon.5c)}]
set pc_y2 [expr {$pc_y1 + $cut}]
foreach name {Qp VDD QBp} {
    rect pdiffc $contact($name) $pc_y1 [expr {$contact($name) + $cut}] $pc_y2
    li_over $contact($name) $pc_y1 [expr {$contact($name) + $cut}] $pc_y2
}
rect nwell 0 [expr {$p_y - $rule(difftap.8)}] $width $height

# ----------------------------------------------------------------------------
#  Storage nodes
# ----------------------------------------------------------------------------

# Q over the pull-up strip to the PL pad
set q_x1 [expr {$nr_li_x1 - $rule(li.3) - $rule(li.1)}]
set q_x1 [down [expr {min($q_x1, $contact(Q))}]]
rect locali $q_x1 $join_y1 [expr {$q_x1 + $rule(li.1)}] [expr {$pc_y1 + $cut}]
rect locali $q_x1 [expr {$pc_y1 - $rule(li.5)}] [expr {$contact(Qp) + $cut}] [expr {$pc_y1 + $cut}]
rect locali [expr {min($q_x1, $contact(Q))}] $join_y1 [expr {$contact(Q) + $cut}] $join_y2
rect locali $contact(Qp) $pc_y1 [expr {$contact(Qp) + $cut}] $q_top_y2
rect locali $contact(Qp) $q_top_y [expr {$pl_cut_x + $cut}] $q_top_y2
rect locali $pl_cut_x [expr {$pl_cut_y - $rule(li.5)}] [expr {$pl_cut_x + $cut}] $q_top_y2

# QB back to the gap pad
set qb_x1 [expr {min($contact(QB), $contact(QBp))}]
set qb_x2 [expr {max($contact(QB), $contact(QBp)) + $cut}]
rect locali $contact(QB) [lindex $strip_contact(QB) 1] [expr {$contact(QB) + $cut}] $nr_cut_y
rect locali $qb_x1 $nr_cut_y $qb_x2 [expr {$nr_cut_y + $cut}]
rect locali $contact(QBp) $nr_cut_y [expr {$contact(QBp) + $cut}] $pc_y2
rect locali $nr_li_x1 $nr_cut_y $qb_x2 [expr {$nr_cut_y + $cut}]

# ----------------------------------------------------------------------------
#  VDD, n-tap and rail
# ----------------------------------------------------------------------------

rect mcon $contact(VDD) $pc_y1 [expr {$contact(VDD) + $cut}] $pc_y2
rect metal1 [expr {$contact(VDD) - $rule(met1.4)}] [expr {$pc_y1 - $rule(met1.5)}] \
            [expr {$contact(VDD) + $cut + $rule(met1.4)}] $height
rect metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]

set tap_n_cut [expr {$tap_n_x1 + $rule(licon.7)}]
set tap_n_cut_y [expr {($tap_n_y1 + $tap_n_y2 - $cut) / 2}]
rect nsubdiff $tap_n_x1 $tap_n_y1 $tap_n_x2 $tap_n_y2
rect nsubdiffcont $tap_n_cut $tap_n_cut_y [expr {$tap_n_cut + $cut}] [expr {$tap_n_cut_y + $cut}]
rect locali [expr {$tap_n_cut - $rule(li.5)}] $tap_n_cut_y [expr {$tap_n_cut + $cut + $rule(li.5)}] [expr {$tap_n_cut_y + $cut}]
rect locali $tap_n_cut $tap_n_cut_y [expr {$tap_n_cut + $cut}] [expr {$height + $cut / 2}]
rect mcon $tap_n_cut [expr {$height - $cut / 2}] [expr {$tap_n_cut + $cut}] [expr {$height + $cut / 2}]

# ----------------------------------------------------------------------------
#  Bit lines and WCS
# ----------------------------------------------------------------------------

set half_via [expr {$via / 2}]
foreach {name contact_x} [list BL $contact(BL) BLB $contact(BLB)] {
    set cx [expr {$contact_x + $cut / 2}]
    set cy [expr {$ys + $w([expr {$name eq "BL" ? "WOL" : "WOR"}]) / 2}]
    rect mcon $contact_x [expr {$cy - $cut / 2}] [expr {$contact_x + $cut}] [expr {$cy + $cut / 2}]
    rect metal1 [expr {$cx - $half_via - $rule(met1.4)}] [expr {$cy - $half_via - $rule(met1.4) / 2}] \
                [expr {$cx + $half_via + $rule(met1.4)}] [expr {$cy + $half_via + $rule(met1.4) / 2}]
    rect via1 [expr {$cx - $half_via}] [expr {$cy - $half_via}] [expr {$cx + $half_via}] [expr {$cy + $half_via}]
    rect metal2 [expr {$cx - $half_via}] 0 [expr {$cx + $half_via}] $height
    set line($name) [list [expr {$cx - $half_via}] 0 [expr {$cx + $half_via}] $height]
}

# WCS strap and via
rect metal1 [expr {$wo_cut(WOL) - $rule(met1.5)}] $wcs_y1 [expr {$wo_cut(WOR) + $cut + $rule(met1.5)}] $wcs_y2
set xc [up [expr {$width / 2 - $half_via}]]
set wcs_via_y2 [down [expr {min($wcs_y2, $pc_y1 - $rule(met1.5) - $rule(met1.2))}]]
set wcs_via_y1 [expr {$wcs_via_y2 - $via}]
rect metal1 [expr {$xc - $rule(met1.4)}] $wcs_via_y1 [expr {$xc + $via + $rule(met1.4)}] $wcs_via_y2
rect via1 $xc $wcs_via_y1 [expr {$xc + $via}] $wcs_via_y2
rect metal2 $xc 0 [expr {$xc + $via}] $height
set line(WCS) [list $xc 0 [expr {$xc + $via}] $height]

# ----------------------------------------------------------------------------
#  Labels and ports
# ----------------------------------------------------------------------------

port_label BL  metal2 $line(BL)  1 inout  signal
port_label BLB metal2 $line(BLB) 2 inout  signal
port_label WL  metal1 [list 0 $m1_wl_y $width $m1_wl_top] 3 input signal
port_label WWL metal1 [list 0 $m1_wwl_y $width $m1_wwl_top] 4 input signal
port_label WCS metal2 $line(WCS) 5 input  signal
port_label VDD metal1 [list 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]] 6 inout power
port_label VSS metal1 [list 0 [expr {-$rail_half}] $width $rail_half] 7 inout ground

node_label Q   locali [expr {$q_x1 + $rule(li.1) / 2}] [expr {$nr_cut_y + $cut / 2}]
node_label QB  locali [expr {($contact(QB) + $cut + $nr_li_x1 + $cut) / 2}] [expr {$nr_cut_y + $cut / 2}]
node_label SQ  ndiff  [expr {([lindex $span(SQ) 0] + [lindex $span(SQ) 1]) / 2}] [expr {$ys + [lindex $span(SQ) 2] / 2}]
node_label SQB ndiff  [expr {([lindex $span(SQB) 0] + [lindex $span(SQB) 1]) / 2}] [expr {$ys + [lindex $span(SQB) 2] / 2}]

# ----------------------------------------------------------------------------
#  Mask hints and abutment box
# ----------------------------------------------------------------------------

# Magic grows NSDM and NPC inside each cell only, which leaves slivers
# between neighbours in an array. Mask hints carry NSDM to the side edges
# and the NPC of the WL pad to the bottom edge, where the neighbours merge.
# Properties take the current units, here microns.

# The NSDM hints follow the access columns and the strip ends, and bridge
# the gap between them only where Magic closes it inside the cell.
set nsdm_rects {}
set column_y1 [expr {-$cut / 2 - $rule(licon.5a) - $rule(nsd.5a)}]
set strip_y1 [expr {$ys - $rule(nsd.5a)}]
foreach {x_edge device column_x strip_x end_device} \
        [list 0 AL $access(AL,x1) $x0 WOL $width AR $access(AR,x2) $strip_end WOR] {
    set column_y2 [expr {$access($device,top) + $rule(nsd.5a)}]
    set strip_y2 [expr {$ys + $w($end_device) + $rule(nsd.5a)}]
    set reach_column [expr {abs($column_x - $x_edge)}]
    set reach_strip  [expr {abs($strip_x - $x_edge)}]
    set spans [list $column_y1 $column_y2 $reach_column $strip_y1 $strip_y2 $reach_strip]
    if {$strip_y1 - $column_y2 < $nsdm_close} {
        lappend spans $column_y2 $strip_y1 [expr {max($reach_column, $reach_strip)}]
    }
    foreach {y1 y2 reach} $spans {
        if {$x_edge == 0} {
            lappend nsdm_rects 0 $y1 $reach $y2
        } else {
            lappend nsdm_rects [expr {$width - $reach}] $y1 $width $y2
        }
    }
}
property MASKHINTS_NSDM [hint $nsdm_rects]
property MASKHINTS_NPC [hint [list [expr {$pad(WL) - $rule(npc.5a)}] 0 \
    [expr {$pad(WL) + $cut + $rule(npc.5a)}] [expr {$wl_cut_y + $cut + $rule(npc.5a)}]]]
property FIXED_BBOX [hint [list 0 0 $width $height]]

# ----------------------------------------------------------------------------
#  Checks and output
# ----------------------------------------------------------------------------

drc style drc(full)
drc euclidean on
select top cell
drc check
drc catchup
set errors [drc listall why]
set count 0
foreach {why areas} $errors {
    incr count [llength $areas]
    puts "cm10t.tcl: drc: $why at [lrange $areas 0 2]"
}

# No .mag is written: Magic 8.3 saves the mask hints empty, so only the GDS
# carries the whole cell.
file mkdir [file join $build gds] [file join $build lef]
gds write [file join $build gds cm10t.gds]
lef write [file join $build lef cm10t.lef]

puts [format "cm10t.tcl: %.3f um x %.3f um = %.3f um2, %d drc errors" $width $height [expr {$width * $height}] $count]
quit -noprompt
