# =============================================================================
# gilbert.tcl  Magic layout of the Gilbert doubler core
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------

# W is the total width, as in cells/gilbert.spice, and unit_nf the fingers of
# one drawn unit
set tail_w          28
set tail_l          0.5
set tail_nf         4
set tail_unit_nf    2

set lower_w         120
set lower_l         0.5
set lower_nf        12
set lower_unit_nf   2

set quad_w          80
set quad_l          0.35
set quad_nf         8
set quad_unit_nf    4

set load_l          23.3
set load_count      4

# -----------------------------------------------------------------------------
# Drawing rules
# -----------------------------------------------------------------------------

set unit_gap        0.6
set row_clear       0.4
set tap_h           0.6
set strap_h_max     0.8
set strap_space     0.8
set bus_h           0.6
set bus_space       0.4
set vert_w          0.4
set vert_pitch      1.0
set load_gap        1.0
set load_clear      0.8
set load_bus_space  1.0
set ring_margin     0.8

# The nfet generator puts a contact 0.145 um in from each end of the diffusion
# and its gate pads 0.05 to 0.28 um below the top of the poly.
set sd_end          0.145
set pad_top         0.05
set pad_bottom      0.28

# the high-po generator draws a 2.16 um contact head at each end
set load_head       2.16

# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc via {cut below above grow x0 y0 x1 y1} {
    rect $below [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $above [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $cut $x0 $y0 $x1 $y1
}

proc via1 {x0 y0 x1 y1} { via via1 m1 m2 0.03 $x0 $y0 $x1 $y1 }
proc via2 {x0 y0 x1 y1} { via via2 m2 m3 0.05 $x0 $y0 $x1 $y1 }
proc via3 {x0 y0 x1 y1} { via via3 m3 m4 0.05 $x0 $y0 $x1 $y1 }

# substrate tap with its contacts and metal1, at least 0.6 um across
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li  [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1  [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x1 - 0.14}] [expr {$y1 - 0.14}]
    rect psc [expr {$x0 + 0.2}]  [expr {$y0 + 0.2}]  [expr {$x1 - 0.2}]  [expr {$y1 - 0.2}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}]  [expr {$x1 - 0.2}]  [expr {$y1 - 0.2}]
}

proc port_label {name layer x0 y0 x1 y1} {
    global port_index
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make [incr port_index]
}

# port at the left end of a gate bus
proc bus_port {net row xedge} {
    lassign [dict get $row buses $net] y0 y1
    port_label $net m2 -$xedge $y0 [expr {-$xedge + 0.4}] $y1
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# Each distinct device is generated once and its bounding box read about its
# origin. Copies are then placed by origin.
set device_cells [dict create]

proc device {type params} {
    global device_cells
    set key [list $type $params]
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    box values 0 0 0 0
    magic::gencell sky130::$type probe {*}$params
    set def [instance list celldef probe]
    select cell probe
    delete
    set inst [getcell $def child 0 0 parent 0 0]
    select cell $inst
    set bbox [box values]
    delete
    select clear
    dict set device_cells $key [list $def $bbox]
    return [list $def $bbox]
}

proc place {def name x y {orient 0}} {
    set inst [getcell $def $orient child 0 0 parent [on_grid $x]um [on_grid $y]um]
    select cell $inst
    identify $name
    select clear
}

proc nfet_params {fw l nf botc} {
    return [list w $fw l $l nf $nf guard 0 botc $botc]
}

# -----------------------------------------------------------------------------
# Transistor row
# -----------------------------------------------------------------------------

# width, gate contact reach above the diffusion and finger pitch of a unit
proc unit_geometry {fw l nf} {
    global sd_end
    lassign [device sky130_fd_pr__nfet_01v8 [nfet_params $fw $l $nf 1]] - bbox
    lassign $bbox bx0 by0 bx1 by1
    set unit_w [expr {$bx1 - $bx0}]
    return [list $unit_w [expr {($by1 - $by0 - $fw) / 2.0}] [expr {($unit_w - 2 * $sd_end) / $nf}]]
}

# Unit centres about x = 0. Neighbouring active units with the same outer net
# share their end strip, so they sit one unit's fingers apart.
proc row_positions {pattern roles unit_w shared_step} {
    global unit_gap
    set xs {}
    set x 0.0
    set last {}
    foreach role $pattern {
        lassign [dict get $roles $role] gate outer
        set active [expr {$gate ne $outer}]
        if {$last ne {}} {
            if {$active && [lindex $last 0] && [lindex $last 1] eq $outer} {
                set x [expr {$x + $shared_step}]
            } else {
                set x [expr {$x + $unit_w + $unit_gap}]
            }
        }
        lappend xs $x
        set last [list $active $outer]
    }
    set mid [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set centred {}
    foreach x $xs {
        lappend centred [expr {$x - $mid}]
    }
    return $centred
}

# Draws a row of unit transistors above the tap strip ending at y0. pattern
# holds a role for each unit and roles maps a role to the nets of its gate,
# its outer diffusion strips and its inner ones. Diffusion nets connect to
# metal2 straps across the row, gates to metal2 buses above it. A strip on
# vss with no vss strap runs down to the tap, and a gate on the same net as
# its outer strips is tied to them.
#
# With shield set, the gate buses lie between two vss buses of the same
# width and spacing, and every gate riser climbs to the top of the upper
# shield. The two buses of a differential pair then have the same neighbours
# and the same metal1 below their edges, and the risers of each net cross
# the other bus once, so both gates see almost the same wiring capacitance.
#
# In active units the metal1 of each strip covers only its own straps' side
# of the finger, so that outer and inner strips do not run side by side.
# This needs the outer nets' straps on one side of the inner nets' straps.
proc mos_row {prefix fw l nf pattern roles straps buses shield y0 xedge} {
    global row_clear strap_h_max strap_space bus_h bus_space
    global pad_top pad_bottom

    lassign [unit_geometry $fw $l $nf] unit_w c_top pitch
    set xs [row_positions $pattern $roles $unit_w [expr {$nf * $pitch}]]

    set yc   [expr {$y0 + $row_clear + $c_top + $fw / 2.0}]
    set top  [expr {$yc + $fw / 2.0 + $c_top}]
    set xl   [expr {[lindex $xs 0] - $unit_w / 2.0}]
    set xr   [expr {[lindex $xs end] + $unit_w / 2.0}]

    # straps span the units that use a strap net other than vss
    set used {}
    foreach role $pattern x $xs {
        foreach net [lrange [dict get $roles $role] 1 2] {
            if {$net in $straps && $net ne "vss"} {
                lappend used $x
            }
        }
    }
    set used [lsort -real $used]
    set sx0 [expr {[lindex $used 0] - $unit_w / 2.0}]
    set sx1 [expr {[lindex $used end] + $unit_w / 2.0}]

    set nstrap [llength $straps]
    set space $strap_space
    set sh [expr {($fw - 0.4 - ($nstrap - 1) * $space) / $nstrap}]
    if {$sh < 0.5} {
        set space 0.3
        set sh [expr {($fw - 0.4 - ($nstrap - 1) * $space) / $nstrap}]
    }
    if {$sh < 0.45} {
        error "$prefix: $nstrap straps do not fit on $fw um fingers"
    }
    if {$sh > $strap_h_max} {set sh $strap_h_max}
    set sy [expr {$yc - ($nstrap * $sh + ($nstrap - 1) * $space) / 2.0}]
    set strap_y [dict create]
    foreach net $straps {
        dict set strap_y $net [list $sy [expr {$sy + $sh}]]
        rect m2 $sx0 $sy $sx1 [expr {$sy + $sh}]
        set sy [expr {$sy + $sh + $space}]
    }

    # metal1 cover of outer (drain side of the generator) and inner strips
    set outer_y {}
    set inner_y {}
    dict for {role nets} $roles {
        lassign $nets gate outer inner
        if {$gate ne $outer} {
            lappend outer_y {*}[dict get $strap_y $outer]
            lappend inner_y {*}[dict get $strap_y $inner]
        }
    }
    set outer_y [lsort -real $outer_y]
    set inner_y [lsort -real $inner_y]
    set span [expr {$fw - 0.12}]
    if {[lindex $outer_y end] < [lindex $inner_y 0]} {
        set cover_outer +[expr {min(100, int(ceil(100 * ([lindex $outer_y end] + 0.3 - $yc + $fw / 2.0) / $span)))}]
        set cover_inner -[expr {min(100, int(ceil(100 * ($yc + $fw / 2.0 - [lindex $inner_y 0] + 0.3) / $span)))}]
    } elseif {[lindex $inner_y end] < [lindex $outer_y 0]} {
        set cover_inner +[expr {min(100, int(ceil(100 * ([lindex $inner_y end] + 0.3 - $yc + $fw / 2.0) / $span)))}]
        set cover_outer -[expr {min(100, int(ceil(100 * ($yc + $fw / 2.0 - [lindex $outer_y 0] + 0.3) / $span)))}]
    } else {
        set cover_outer 100
        set cover_inner 100
    }

    # gate buses
    set by [expr {$top + $bus_space}]
    set bus_y [dict create]
    set shield_y {}
    set stack $buses
    if {$shield} {
        set stack [concat vss $buses vss]
    }
    foreach net $stack {
        if {$net eq "vss"} {
            lappend shield_y [list $by [expr {$by + $bus_h}]]
        } else {
            dict set bus_y $net [list $by [expr {$by + $bus_h}]]
        }
        rect m2 -$xedge $by $xedge [expr {$by + $bus_h}]
        set by [expr {$by + $bus_h + $bus_space}]
    }
    set riser_top [expr {$by - $bus_space}]

    # units
    set bar0 [expr {$top - $pad_bottom}]
    set bar1 [expr {$top - $pad_top}]
    set k 0
    foreach role $pattern x $xs {
        lassign [dict get $roles $role] gate outer inner
        set down [expr {"vss" in [list $outer $inner] && "vss" ni $straps}]
        set params [nfet_params $fw $l $nf [expr {!$down}]]
        if {$gate ne $outer} {
            lappend params viadrn $cover_outer viasrc $cover_inner
        }
        lassign [device sky130_fd_pr__nfet_01v8 $params] def cell_bbox
        place $def ${prefix}_$k $x [expr {$top - [lindex $cell_bbox 3]}]

        set xf0 [expr {$x - ($nf - 1) / 2.0 * $pitch - $l / 2.0}]
        set xf1 [expr {$x + ($nf - 1) / 2.0 * $pitch + $l / 2.0}]
        rect m1 $xf0 $bar0 $xf1 $bar1
        if {!$down} {
            rect m1 $xf0 [expr {2 * $yc - $bar1}] $xf1 [expr {2 * $yc - $bar0}]
        }

        if {$gate eq $outer} {
            foreach i [list 0 $nf] {
                set xstrip [expr {$x + ($i - $nf / 2.0) * $pitch}]
                rect m1 [expr {$xstrip - 0.115}] [expr {$yc + $fw / 2.0 - 0.3}] [expr {$xstrip + 0.115}] $bar1
                rect m1 [expr {min($xstrip - 0.115, $xf0)}] $bar0 [expr {max($xstrip + 0.115, $xf1)}] $bar1
            }
        } else {
            lassign [dict get $bus_y $gate] gy0 gy1
            rect m1 [expr {$x - 0.16}] $bar0 [expr {$x + 0.16}] $riser_top
            via1 [expr {$x - 0.13}] [expr {$gy0 + 0.08}] [expr {$x + 0.13}] [expr {$gy1 - 0.08}]
        }

        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 == 0 ? $outer : $inner}]
            set xstrip [expr {$x + ($i - $nf / 2.0) * $pitch}]
            if {[dict exists $strap_y $net]} {
                lassign [dict get $strap_y $net] sy0 sy1
                via1 [expr {$xstrip - 0.13}] [expr {$sy0 + 0.08}] [expr {$xstrip + 0.13}] [expr {$sy1 - 0.08}]
            } elseif {$net eq "vss"} {
                rect m1 [expr {$xstrip - 0.115}] [expr {$y0 - 0.3}] [expr {$xstrip + 0.115}] [expr {$yc - $fw / 2.0 + 0.3}]
            } else {
                error "$prefix: net $net has no strap"
            }
        }
        incr k
    }

    return [dict create yc $yc xl $xl xr $xr sx0 $sx0 sx1 $sx1 straps $strap_y buses $bus_y \
                shields $shield_y top [expr {$by - $bus_space}]]
}

# m3 column from strap to strap, with a via2 on every strap of its net,
# stretched to cover span if one is given
proc column {net x rows {span {}}} {
    global vert_w
    set ys {}
    foreach row $rows {
        if {[dict exists $row straps $net]} {
            lassign [dict get $row straps $net] y0 y1
            if {[dict exists $row sx0] && ($x - $vert_w / 2.0 < [dict get $row sx0] || $x + $vert_w / 2.0 > [dict get $row sx1])} {
                error "column $net at $x misses its strap"
            }
        } else {
            lassign [dict get $row buses $net] y0 y1
        }
        lappend ys $y0 $y1
        via2 [expr {$x - $vert_w / 2.0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x + $vert_w / 2.0 - 0.05}] [expr {$y1 - 0.1}]
    }
    set ys [lsort -real [concat $ys $span]]
    rect m3 [expr {$x - $vert_w / 2.0}] [lindex $ys 0] [expr {$x + $vert_w / 2.0}] [lindex $ys end]
}

proc units_of {name nf unit_nf} {
    if {$nf % $unit_nf != 0} {
        error "$name: nf $nf is no multiple of $unit_nf"
    }
    return [expr {$nf / $unit_nf}]
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

file mkdir build
cd build
file delete -force gilbert.mag
load gilbert
units microns
set port_index 0

set tail_units  [units_of tail  $tail_nf  $tail_unit_nf]
set lower_units [units_of lower $lower_nf $lower_unit_nf]
set quad_units  [units_of quad  $quad_nf  $quad_unit_nf]
if {$quad_units % 2 != 0} {
    error "the quad needs an even number of units per device"
}

# unit patterns, D for dummies
set tail_pattern [concat D [lrepeat $tail_units T] D]

# The lower row mirrors into itself with A and B exchanged, so that rf_p
# and rf_n have the same neighbours, the end units included. Both devices
# keep one centroid, on the axis.
set lower_pattern {D B A B A A A B B B A B A D}
foreach role {A B} {
    if {[llength [lsearch -all $lower_pattern $role]] != $lower_units} {
        error "the lower pattern needs $lower_units units of $role"
    }
}

# Two rows, so that every quad device has its halves on a diagonal. Each
# pair sits side by side and shares its source strip.
set quad_pattern_1 D
set quad_pattern_2 D
for {set i 0} {$i < $quad_units / 2} {incr i} {
    if {$i % 2 == 0} {
        lappend quad_pattern_1 3 4 5 6
        lappend quad_pattern_2 6 5 4 3
    } else {
        lappend quad_pattern_1 6 5 4 3
        lappend quad_pattern_2 3 4 5 6
    }
}
lappend quad_pattern_1 D
lappend quad_pattern_2 D

set load_pattern D
for {set i 0} {$i < $load_count / 2} {incr i} {
    lappend load_pattern gp gn gn gp
}
if {$load_count % 2 != 0} {
    error "load_count must be even"
}
lappend load_pattern D

# roles: gate, outer strips, inner strips
set tail_roles  {T {vbn vss tail}   D {vss vss vss}}
set lower_roles {A {rf_p tail da}   B {rf_n tail db}    D {vss vss vss}}
set quad_roles  {3 {lo_p da gp}     4 {lo_n da gn}      5 {lo_p db gn}
                 6 {lo_n db gp}     D {vss vss vss}}

# -----------------------------------------------------------------------------
# Width of the cell
# -----------------------------------------------------------------------------

lassign [device sky130_fd_pr__res_high_po_2p85 [list l $load_l guard 0]] load_def load_bbox
lassign $load_bbox lx0 ly0 lx1 ly1
set load_step [expr {$lx1 - $lx0 + $load_gap}]
set load_half [expr {([llength $load_pattern] - 1) / 2.0 * $load_step + ($lx1 - $lx0) / 2.0}]

set ring_x [expr {$load_half + $ring_margin}]
set xedge  [expr {$ring_x + $tap_h + 2.0}]

# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------

set taps_y [list 0]
set y [expr {$tap_h}]

set tail [mos_row xm0 [expr {double($tail_w) / $tail_nf}] $tail_l $tail_unit_nf \
              $tail_pattern $tail_roles {vss tail} {vbn} 0 $y $xedge]
set y [expr {[dict get $tail top] + $bus_space}]
lappend taps_y $y
set y [expr {$y + $tap_h}]

set lower [mos_row xm12 [expr {double($lower_w) / $lower_nf}] $lower_l $lower_unit_nf \
               $lower_pattern $lower_roles {tail db da} {rf_p rf_n} 1 $y $xedge]
set y [expr {[dict get $lower top] + $bus_space}]
lappend taps_y $y
set y [expr {$y + $tap_h}]

set quad_fw [expr {double($quad_w) / $quad_nf}]
set quad_1 [mos_row xq1 $quad_fw $quad_l $quad_unit_nf \
                $quad_pattern_1 $quad_roles {db da gn gp} {lo_p lo_n} 1 $y $xedge]
set y [expr {[dict get $quad_1 top] + $bus_space}]
lappend taps_y $y
set y [expr {$y + $tap_h}]

set quad_2 [mos_row xq2 $quad_fw $quad_l $quad_unit_nf \
                $quad_pattern_2 $quad_roles {db da gn gp} {lo_n lo_p} 1 $y $xedge]
set y [expr {[dict get $quad_2 top] + $bus_space}]
lappend taps_y $y
set y [expr {$y + $tap_h}]

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------

# gn and gp buses run below the lower heads, each only as far as its own
# resistors, so that neither passes over the other net's heads. vdd runs over
# the upper heads.
set gn_y0   [expr {$y + $bus_space}]
set gp_y0   [expr {$gn_y0 + $bus_h + $load_bus_space}]
set load_y  [expr {$gp_y0 + $bus_h + $load_clear - $ly0}]
set load_b  [expr {$load_y + $ly0}]
set load_t  [expr {$load_y + $ly1}]
set top_tap [expr {$load_t + $load_clear}]
lappend taps_y $top_tap

set count [llength $load_pattern]
set load_x [dict create gp {} gn {}]
set k 0
foreach net $load_pattern {
    if {$net ne "D"} {
        dict lappend load_x $net [expr {($k - ($count - 1) / 2.0) * $load_step}]
    }
    incr k
}
set load_span [dict create]
dict for {net xs} $load_x {
    set xs [lsort -real $xs]
    dict set load_span $net [list [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]]
}
set vdd_x [expr {max([lindex [dict get $load_span gp] 1], [lindex [dict get $load_span gn] 1]) - 0.5 + $lx1 - 0.4}]
dict set load_span vdd [list -$vdd_x $vdd_x]

set head_h [expr {$load_head - 0.4}]
set load_bus [dict create \
    gn  [list $gn_y0 [expr {$gn_y0 + $bus_h}]] \
    gp  [list $gp_y0 [expr {$gp_y0 + $bus_h}]] \
    vdd [list [expr {$load_t - 0.2 - $head_h}] [expr {$load_t - 0.2}]]]
dict for {net span} $load_bus {
    lassign [dict get $load_span $net] x0 x1
    rect m2 $x0 [lindex $span 0] $x1 [lindex $span 1]
}

set k 0
foreach net $load_pattern {
    set x [expr {($k - ($count - 1) / 2.0) * $load_step}]
    place $load_def xr_$k $x $load_y
    set hx0 [expr {$x + $lx0 + 0.4}]
    set hx1 [expr {$x + $lx1 - 0.4}]
    if {$net eq "D"} {
        rect m1 $hx0 [expr {[lindex $taps_y end-1] + 0.3}] $hx1 [expr {$load_b + 0.5}]
        rect m1 $hx0 [expr {$load_t - 0.5}] $hx1 [expr {$top_tap + 0.3}]
    } else {
        lassign [dict get $load_bus $net] by0 by1
        rect m1 [expr {$x - 0.3}] $by0 [expr {$x + 0.3}] [expr {$load_b + 0.5}]
        via1 [expr {$x - 0.2}] [expr {$by0 + 0.08}] [expr {$x + 0.2}] [expr {$by1 - 0.08}]
        lassign [dict get $load_bus vdd] by0 by1
        via1 $hx0 [expr {$by0 + 0.08}] $hx1 [expr {$by1 - 0.08}]
    }
    incr k
}

# -----------------------------------------------------------------------------
# Columns between rows
# -----------------------------------------------------------------------------

set load_row [dict create buses $load_bus]
foreach side {-1 1} {
    column tail [expr {$side * 0.5 * $vert_pitch}] [list $tail $lower]
    column gp   [expr {$side * 1.5 * $vert_pitch}] [list $quad_1 $quad_2 $load_row]
    column da   [expr {$side * 2.5 * $vert_pitch}] [list $lower $quad_1 $quad_2]
    column db   [expr {$side * 3.5 * $vert_pitch}] [list $lower $quad_1 $quad_2]
    column gn   [expr {$side * 4.5 * $vert_pitch}] [list $quad_1 $quad_2 $load_row]

}

# Both quad rows' gate buses join at the ends. The second row stacks lo_n
# under lo_p, the first the other way round, because the lower bus of a
# pair comes out slightly lighter. Every column spans both rows' bus stacks
# whatever its net, and lo_p takes the outer column on the left and lo_n on
# the right, so that each net has one outer and one inner column.
set q1 [dict create straps [dict get $quad_1 buses]]
set q2 [dict create straps [dict get $quad_2 buses]]
set lo_span [list [lindex [dict get $quad_1 buses lo_p] 0] [lindex [dict get $quad_2 buses lo_p] 1]]
foreach {side outer inner} {-1 lo_p lo_n 1 lo_n lo_p} {
    column $outer [expr {$side * ($xedge - 0.5)}] [list $q1 $q2] $lo_span
    column $inner [expr {$side * ($xedge - 1.5)}] [list $q1 $q2] $lo_span
}

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------

set ring_top [expr {$top_tap + $tap_h}]
foreach ty $taps_y {
    tap [expr {-$ring_x - $tap_h}] $ty [expr {$ring_x + $tap_h}] [expr {$ty + $tap_h}]
}
tap [expr {-$ring_x - $tap_h}] 0 -$ring_x $ring_top
tap $ring_x 0 [expr {$ring_x + $tap_h}] $ring_top

# the tail row's vss strap lands on the ring
lassign [dict get $tail straps vss] sy0 sy1
foreach side {-1 1} {
    set xs [expr {$side * ($ring_x + $tap_h / 2.0)}]
    rect m2 [expr {min($xs, $side * [dict get $tail sx1])}] $sy0 [expr {max($xs, $side * [dict get $tail sx1])}] $sy1
    via1 [expr {$xs - 0.13}] [expr {$sy0 + 0.08}] [expr {$xs + 0.13}] [expr {$sy1 - 0.08}]
}

# gate bus shields land on the ring at both ends
foreach row [list $lower $quad_1 $quad_2] {
    foreach span [dict get $row shields] {
        lassign $span sy0 sy1
        foreach side {-1 1} {
            set xs [expr {$side * ($ring_x + $tap_h / 2.0)}]
            via1 [expr {$xs - 0.13}] [expr {$sy0 + 0.08}] [expr {$xs + 0.13}] [expr {$sy1 - 0.08}]
        }
    }
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

bus_port rf_p  $lower  $xedge
bus_port rf_n  $lower  $xedge
bus_port lo_p  $quad_1 $xedge
bus_port lo_n  $quad_1 $xedge
foreach net {gp gn} {
    lassign [dict get $load_bus $net] y0 y1
    set x1 [lindex [dict get $load_span $net] 1]
    port_label $net m2 [expr {$x1 - 0.4}] $y0 $x1 $y1
}
bus_port vbn   $tail   $xedge

# Inner nets carry plain labels too, so that their names survive an
# extraction that does not match the schematic and the benches can still
# probe them.
foreach net {tail da db} {
    lassign [dict get $lower straps $net] y0 y1
    set x1 [dict get $lower sx1]
    box values [on_grid [expr {$x1 - 0.4}]]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $net c m2
}
lassign [dict get $load_bus vdd] y0 y1
port_label vdd m2 -$vdd_x $y0 [expr {-$vdd_x + 0.4}] $y1
port_label vss m1 [expr {-$ring_x - $tap_h + 0.15}] 0.15 [expr {-$ring_x - 0.15}] 0.45

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
puts "gilbert: [box values] um"
writeall force
quit -noprompt
