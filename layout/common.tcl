# Shared layout procedures

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "$cell_name.tcl: PDK_ROOT is not set"
    exit 1
}
if {[catch {tech name} techname] || $techname ne "ihp-sg13g2"} {
    puts stderr "$cell_name.tcl: run Magic with the kit's rc file (\$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc)"
    exit 1
}
set outdir [file dirname [file normalize [info script]]]

# Each cell is drawn in its own build cell and flattened into the cell at the end. A
# generator leaves its own cell loaded, so the cell being drawn is loaded again after it.
set build_cell ${cell_name}_build
set drawing $build_cell

proc fail {message} {
    global cell_name
    puts stderr "$cell_name.tcl: $message"
    exit 1
}

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# A part drawn in its own coordinates can be flipped about y_mirror
set flip 0
set y_mirror 0
proc fy {y} {
    global flip y_mirror
    return [expr {$flip ? $y_mirror - $y : $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set ya [fy $y1]
    set yb [fy $y2]
    box values [snap $x1] [snap [expr {min($ya, $yb)}]] [snap $x2] [snap [expr {max($ya, $yb)}]]
    paint $layer
}

# Vias: the cut's own pad on the lower metal only where the device has none
# Widen a net's track span in the dict EXTENT to reach x
proc widen {extentVar net x} {
    upvar $extentVar extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] lo hi
        dict set extent $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}

proc via1 {x y {lower_pad 1}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    if {$lower_pad} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Device geometry
# Generate each size once, then read the diffusion, the source/drain contacts and the poly
# contact from the generated cell. NMOS have their poly contact on top, PMOS below.
array set geometry {}
proc device_cell {kind w l} {
    global geometry drawing
    set key "$kind/$w/$l"
    if {[info exists geometry($key)]} {
        return $geometry($key)
    }
    if {$kind eq "p"} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 m 1 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
        set diffusion pdiff,pdc,pmos
        set contact pdc
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 m 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
        set diffusion ndiff,ndc,nmos
        set contact ndc
    }
    load $cell
    select top cell
    foreach {name layers} [list diff $diffusion cont $contact pc pc] {
        select area $layers
        set b($name) [select bbox]
        select clear
    }
    set g [dict create cell $cell \
        dx1 [lindex $b(diff) 0] dy1 [lindex $b(diff) 1] dx2 [lindex $b(diff) 2] dy2 [lindex $b(diff) 3] \
        cx1 [lindex $b(cont) 0] cy1 [lindex $b(cont) 1] cx2 [lindex $b(cont) 2] cy2 [lindex $b(cont) 3] \
        px1 [lindex $b(pc) 0] py1 [lindex $b(pc) 1] px2 [lindex $b(pc) 2] py2 [lindex $b(pc) 3]]
    set geometry($key) $g
    load $drawing
    return $g
}

# Column width
# The source/drain stubs sit at a common offset in each column, clear of the gate stub's
# metal2 and of the poly contact's metal1. Returns {slot half_width}.
proc column_size {column} {
    set slot 0.52
    set half_width 0.8
    foreach device $column kind {p n} {
        if {$device eq {}} continue
        lassign $device name w l
        set g [device_cell $kind $w $l]
        set contact_x [expr {[dict get $g cx2] - 0.08}]
        set pc_half [expr {([dict get $g px2] - [dict get $g px1]) / 2.0}]
        set slot [expr {max($slot, $contact_x, $pc_half + 0.335)}]
        set half_width [expr {max($half_width, [dict get $g dx2] + 0.11)}]
    }
    set half_width [expr {max($half_width, $slot + 0.25)}]
    return [list [snap $slot] [snap $half_width]]
}

# Row heights of a list of columns: {n_depth p_height}
proc row_heights {columns} {
    set n_depth 0
    set p_height 0
    foreach column $columns {
        lassign $column p n
        if {$n ne {}} {
            set g [device_cell n [lindex $n 1] [lindex $n 2]]
            set n_depth [expr {max($n_depth, [dict get $g dy2] - [dict get $g dy1] + 0.2)}]
        }
        if {$p ne {}} {
            set g [device_cell p [lindex $p 1] [lindex $p 2]]
            set p_height [expr {max($p_height, [dict get $g dy2] - [dict get $g dy1] + 0.2)}]
        }
    }
    return [list $n_depth $p_height]
}

# Place one device {name w l left gate right} in a row
# An NMOS hangs below y_n_edge and a PMOS stands on y_p_edge, both with the gate contact
# towards the channel between them. Supply terminals are strapped to rail_y on metal1.
# Returns {gate_stub terminals}: the stub {net x y kind} and one {net xt xs y side} for each
# source/drain terminal.
proc place_device {device kind xc slot y_n_edge y_p_edge rail_y} {
    global flip
    lassign $device name w l left gate right
    set g [device_cell $kind $w $l]
    if {$kind eq "n"} {
        set y0 [expr {$y_n_edge - [dict get $g dy2]}]
        set y_jog [expr {$y0 + [dict get $g cy2] - 0.08}]
        set y_far [expr {$y0 + [dict get $g cy1]}]
    } else {
        set y0 [expr {$y_p_edge - [dict get $g dy1]}]
        set y_jog [expr {$y0 + [dict get $g cy1] + 0.08}]
        set y_far [expr {$y0 + [dict get $g cy2]}]
    }
    # The gate via sits on the poly contact's outer edge and its pad grows towards the
    # channel only, because a dogbone's contacts leave no metal1 room on the inner side.
    if {$kind eq "n"} {
        set pc_inner [expr {$y0 + [dict get $g py1]}]
        set y_gate [expr {$pc_inner + 0.145}]
        set gate_pad [list [expr {$pc_inner + 0.04}] [expr {$y_gate + 0.4}]]
    } else {
        set pc_inner [expr {$y0 + [dict get $g py2]}]
        set y_gate [expr {$pc_inner - 0.145}]
        set gate_pad [list [expr {$y_gate - 0.4}] [expr {$pc_inner - 0.04}]]
    }
    if {$flip} {
        getcell [dict get $g cell] v child 0 0 parent [snap $xc] [snap [fy $y0]]
    } else {
        getcell [dict get $g cell] child 0 0 parent [snap $xc] [snap $y0]
    }

    # Gate
    via1 $xc $y_gate 0
    rect m1 [expr {$xc - 0.145}] [lindex $gate_pad 0] [expr {$xc + 0.145}] [lindex $gate_pad 1]
    set gate_stub [list $gate $xc $y_gate $kind]

    # Source and drain
    set terminals {}
    set contact_x [expr {[dict get $g cx2] - 0.08}]
    foreach net [list $left $right] side {-1 1} {
        set xt [expr {$xc + $side * $contact_x}]
        set xs [expr {$xc + $side * $slot}]
        if {$net eq "vdd" || $net eq "vss"} {
            # Strap to the rail
            rect m1 [expr {$xt - 0.1}] [expr {min($y_far, $rail_y)}] [expr {$xt + 0.1}] [expr {max($y_far, $rail_y)}]
        }
        lappend terminals [list $net $xt $xs $y_jog $side]
    }
    return [list $gate_stub $terminals]
}

# Source/drain terminal groups of both rows
# Facing neighbours on one net are joined by a metal1 bar. Returns {kind net {xt xs y} ...}
# for every group.
proc terminal_groups {terminals_p terminals_n} {
    set groups {}
    foreach kind {p n} terminals [list $terminals_p $terminals_n] {
        set row [lsort -real -index 1 $terminals]
        set group {}
        for {set i 0} {$i < [llength $row]} {incr i} {
            lassign [lindex $row $i] net xt xs y side
            if {$net eq "vdd" || $net eq "vss"} {
                if {$group ne {}} { lappend groups [concat $kind $group] }
                set group {}
                continue
            }
            if {$group ne {} && [lindex $group 0] eq $net && $side < 0} {
                set last [lindex $group end]
                rect m1 [expr {[lindex $last 0] - 0.08}] [expr {$y - 0.08}] [expr {$xt + 0.08}] [expr {$y + 0.08}]
                lappend group [list $xt $xs $y]
            } else {
                if {$group ne {}} { lappend groups [concat $kind $group] }
                set group [list $net [list $xt $xs $y]]
            }
            if {$side > 0 && $i + 1 < [llength $row] && [lindex $row [expr {$i + 1}] 0] ne $net} {
                lappend groups [concat $kind $group]
                set group {}
            }
        }
        if {$group ne {}} { lappend groups [concat $kind $group] }
    }
    return $groups
}

# Stubs of the terminal groups
# A group whose net goes nowhere else in the pair (a stack node) stays in metal1; any other
# group jogs out at its terminal farthest from x = 0 and drops a via to its stub. Returns
# the stubs {net x y kind}.
proc group_stubs {groups gates tracks} {
    set group_count {}
    foreach group $groups {
        dict incr group_count [lindex $group 1]
    }
    set stubs {}
    foreach group $groups {
        set kind [lindex $group 0]
        set net [lindex $group 1]
        set members [lrange $group 2 end]
        if {[dict get $group_count $net] == 1 && [lsearch $gates $net] < 0 && ![dict exists $tracks $net]} {
            continue
        }
        set far [lindex [lsort -real -decreasing -command {apply {{a b} {
            expr {abs([lindex $a 0]) < abs([lindex $b 0]) ? -1 : (abs([lindex $a 0]) > abs([lindex $b 0]) ? 1 : 0)}
        }}} $members] 0]
        lassign $far xt xs y
        # The jog is widened away from the channel to meet the metal1 minimum area
        set outward [expr {$kind eq "p" ? 0.35 : -0.35}]
        rect m1 [expr {min($xt, $xs) - 0.08}] [expr {min($y - 0.08, $y + $outward)}] [expr {max($xt, $xs) + 0.08}] [expr {max($y + 0.08, $y + $outward)}]
        via1 $xs $y
        lappend stubs [list $net $xs $y $kind]
    }
    return $stubs
}

# Supply rails
# A vss rail of metal1 with the substrate tie under it, from y = 0 up, and a vdd rail at y
# with the well tie under it.
proc vss_rail {x_left x_right rail_height} {
    rect m1 $x_left 0 $x_right $rail_height
    set y1 [fy 0.17]
    set y2 [fy 0.33]
    box values [snap [expr {$x_left + 0.4}]] [snap [expr {min($y1, $y2)}]] [snap [expr {$x_right - 0.4}]] [snap [expr {max($y1, $y2)}]]
    sg13g2::subconn_draw
}

proc vdd_rail {x_left x_right y rail_height} {
    rect m1 $x_left $y $x_right [expr {$y + $rail_height}]
    set y_tie [expr {$y + 0.17}]
    rect nsc [expr {$x_left + 0.4}] $y_tie [expr {$x_right - 0.4}] [expr {$y_tie + 0.16}]
    rect nsd [expr {$x_left + 0.33}] [expr {$y_tie - 0.07}] [expr {$x_right - 0.33}] [expr {$y_tie + 0.23}]
}

# Port label on a box of the top cell
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make $index
}

# Flatten the build cell into the cell, write it and count Magic's DRC errors
proc write_cell {} {
    global cell_name outdir
    select top cell
    flatten $cell_name
    load $cell_name
    select top cell
    save $outdir/$cell_name.mag
    drc check
    drc catchup
    return [drc list count total]
}

# One row pair
# NMOS stand on a vss rail at y = 0 and PMOS hang from a vdd rail, both with their gate
# contacts towards the channel between them. Every net that leaves a column runs on its metal3
# track in the channel, reached by metal2 stubs. columns is a list of {PMOS NMOS}, each device
# {name w l left gate right}. tracks gives each such net its track index, and edge_ports takes
# a port's track on to the left or right cell edge or leaves it in place (here). Returns the
# pair's geometry as a dict.
proc row_pair {columns tracks edge_ports {x_start 0} {min_channel 0}} {
    set rail_height 0.5
    set row_gap 0.55
    set channel_margin 0.45
    set track_pitch 0.42
    set edge_margin 0.6

    # Columns, left to right
    set column_info [lmap column $columns {column_size $column}]
    set x_centers {}
    set x [expr {$x_start + $edge_margin}]
    foreach info $column_info {
        set half_width [lindex $info 1]
        lappend x_centers [snap [expr {$x + $half_width}]]
        set x [expr {$x + 2 * $half_width}]
    }
    set x_left $x_start
    set x_right [snap [expr {$x + $edge_margin}]]

    # Rows and channel
    lassign [row_heights $columns] n_depth p_height
    set track_count 0
    dict for {net index} $tracks {
        set track_count [expr {max($track_count, $index + 1)}]
    }
    set y_n_edge [snap [expr {$rail_height + $row_gap + $n_depth}]]
    set y_track0 [snap [expr {$y_n_edge + $channel_margin}]]
    set channel [expr {max(($track_count - 1) * $track_pitch + 2 * $channel_margin, $min_channel)}]
    set y_p_edge [snap [expr {$y_n_edge + $channel}]]
    set y_vdd [snap [expr {$y_p_edge + $p_height + $row_gap}]]
    set y_top [snap [expr {$y_vdd + $rail_height}]]
    set track_y {}
    dict for {net index} $tracks {
        dict set track_y $net [snap [expr {$y_track0 + $index * $track_pitch}]]
    }

    # Devices
    set stubs {}
    set gates {}
    set terminals(p) {}
    set terminals(n) {}
    set placed 0
    foreach column $columns xc $x_centers info $column_info {
        set slot [lindex $info 0]
        foreach device $column kind {p n} {
            if {$device eq {}} continue
            set rail_y [expr {$kind eq "n" ? $rail_height : $y_vdd}]
            lassign [place_device $device $kind $xc $slot $y_n_edge $y_p_edge $rail_y] gate_stub device_terminals
            incr placed
            lassign $gate_stub gate x y
            if {$gate eq "vdd" || $gate eq "vss"} {
                # A gate on a supply runs straight across the other row to its rail, which
                # needs that row's place in the column empty.
                set other [lindex $column [expr {$kind eq "n" ? 0 : 1}]]
                if {$other ne {}} {
                    fail "gate of [lindex $device 0] is on $gate but its column is not empty"
                }
                set y_rail [expr {$gate eq "vdd" ? $y_vdd + $rail_height / 2.0 : $rail_height / 2.0}]
                rect m2 [expr {$x - 0.145}] [expr {min($y, $y_rail)}] [expr {$x + 0.145}] [expr {max($y, $y_rail)}]
                via1 $x $y_rail
            } else {
                lappend stubs $gate_stub
            }
            lappend terminals($kind) {*}$device_terminals
            lappend gates [lindex $device 4]
        }
    }
    set groups [terminal_groups $terminals(p) $terminals(n)]
    lappend stubs {*}[group_stubs $groups $gates $tracks]

    # Stubs
    # A PMOS stub runs down to its track and an NMOS stub up to its own; where both rows use
    # one position for one net, a single stub joins them.
    set at_x {}
    foreach stub $stubs {
        lassign $stub net x y kind
        if {![dict exists $tracks $net]} {
            fail "net $net has no track"
        }
        dict lappend at_x [snap $x] [list $net $y]
    }
    # A net met at one position only, and no edge port, needs no track.
    set positions {}
    dict for {x list} $at_x {
        foreach net [lsort -unique [lmap s $list {lindex $s 0}]] {
            dict incr positions $net
        }
    }
    set extent {}
    dict for {x list} $at_x {
        set nets [lsort -unique [lmap s $list {lindex $s 0}]]
        set spans {}
        foreach net $nets {
            set ys [lmap s $list {expr {[lindex $s 0] eq $net ? [lindex $s 1] : [continue]}}]
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            if {[dict get $positions $net] == 1 && ![dict exists $edge_ports $net]} {
                lappend spans [list $y1 $y2]
                rect m2 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
                continue
            }
            set yt [dict get $track_y $net]
            set y1 [expr {min($yt, $y1)}]
            set y2 [expr {max($yt, $y2)}]
            # A short stub is lengthened towards its device to the metal2 minimum area
            if {$y2 - $y1 < 0.5} {
                if {$yt <= $y1} { set y2 [expr {$y1 + 0.5}] } else { set y1 [expr {$y2 - 0.5}] }
            }
            lappend spans [list $y1 $y2]
            rect m2 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
            via2 $x $yt
            widen extent $net $x
        }
        if {[llength $nets] > 1} {
            # Two nets at one position: the NMOS stub and its via pad must end below the PMOS
            # stub's, so their tracks are at least two pitches apart.
            if {[llength $nets] > 2} {
                fail "three nets at x = $x"
            }
            lassign [lsort -real -index 0 $spans] s1 s2
            if {[lindex $s1 1] + 0.5 > [lindex $s2 0]} {
                fail "stubs of $nets overlap at x = $x"
            }
        }
    }

    # Tracks
    dict for {net span} $extent {
        lassign $span lo hi
        set lo [expr {$lo - 0.145}]
        set hi [expr {$hi + 0.145}]
        if {[dict exists $edge_ports $net]} {
            switch [dict get $edge_ports $net] {
                left { set lo $x_left }
                right { set hi $x_right }
            }
        }
        # A short track is lengthened to the metal3 minimum area
        if {$hi - $lo < 0.75} {
            set hi [expr {$lo + 0.75}]
        }
        dict set extent $net [list $lo $hi]
        set yt [dict get $track_y $net]
        rect m3 $lo [expr {$yt - 0.1}] $hi [expr {$yt + 0.1}]
    }
    dict for {net span} $extent {
        dict for {other other_span} $extent {
            if {$net ne $other && [dict get $tracks $net] == [dict get $tracks $other]} {
                if {[lindex $span 0] < [lindex $other_span 1] + 0.21 && [lindex $other_span 0] < [lindex $span 1] + 0.21} {
                    fail "nets $net and $other share track [dict get $tracks $net] and overlap"
                }
            }
        }
    }

    # Rails with substrate and well ties
    vss_rail $x_left $x_right $rail_height
    vdd_rail $x_left $x_right $y_vdd $rail_height
    # The well runs 0.15 um past the rail to enclose the tie's implant by 0.24 um (NW.e)
    rect nwell $x_left [expr {$y_p_edge - 0.6}] $x_right [expr {$y_top + 0.15}]

    return [dict create x_left $x_left x_right $x_right y_top $y_top y_vdd $y_vdd \
        rail_height $rail_height y_n_edge $y_n_edge y_p_edge $y_p_edge track_y $track_y \
        extent $extent x_centers $x_centers placed $placed]
}

# Port labels of a row pair
# Supplies are labelled on their rails at the left edge, a net with an edge port at that
# edge, and any other net at the left end of its track.
proc label_pair_ports {pair port_order edge_ports} {
    set x_left [dict get $pair x_left]
    set x_right [dict get $pair x_right]
    set rail_height [dict get $pair rail_height]
    set index 0
    foreach port $port_order {
        incr index
        if {$port eq "vdd"} {
            set y [dict get $pair y_vdd]
            port_label vdd metal1 $x_left $y [expr {$x_left + 0.5}] [expr {$y + $rail_height}] $index
        } elseif {$port eq "vss"} {
            port_label vss metal1 $x_left 0 [expr {$x_left + 0.5}] $rail_height $index
        } else {
            if {![dict exists $pair extent $port]} {
                fail "port $port has no track"
            }
            set yt [dict get $pair track_y $port]
            lassign [dict get $pair extent $port] lo hi
            if {[dict exists $edge_ports $port] && [dict get $edge_ports $port] eq "right"} {
                set lo [expr {$hi - 0.3}]
            }
            port_label $port metal3 $lo [expr {$yt - 0.1}] [expr {$lo + 0.3}] [expr {$yt + 0.1}] $index
        }
    }
}

# Resistor chain
# Straight rppd pieces (w = 0.5 um) of the given lengths stand side by side from x0 at the
# given pitch, bottoms at y0, joined in series by metal1 bars at alternate ends. Their
# lengths add up in LVS. Returns the chain's first (bottom) and last free contacts as
# {x y} pairs. The generator's bar is left out, which CntB.h1 refuses.
array set resistor_cells {}
proc resistor_chain {lengths x0 y0 pitch} {
    global resistor_cells drawing
    set heads {}
    set k 0
    foreach l $lengths {
        if {![info exists resistor_cells($l)]} {
            set resistor_cells($l) [magic::gencell_makecell sg13g2::rppd w 0.5 l $l m 1 nx 1 \
                bar 0 guard 0 vias 0 doports 0]
            load $drawing
        }
        set x [expr {$x0 + $k * $pitch}]
        set yc [expr {$y0 + $l / 2.0 + 0.43}]
        getcell $resistor_cells($l) child 0 0 parent [snap $x] [snap $yc]
        lappend heads [list $x [expr {$yc - $l / 2.0 - 0.28}] [expr {$yc + $l / 2.0 + 0.28}]]
        incr k
    }
    for {set k 0} {$k + 1 < [llength $heads]} {incr k} {
        lassign [lindex $heads $k] xa bottom_a top_a
        lassign [lindex $heads [expr {$k + 1}]] xb bottom_b top_b
        if {$k % 2 == 0} {
            set ya $top_a
            set yb $top_b
        } else {
            set ya $bottom_a
            set yb $bottom_b
        }
        if {abs($ya - $yb) > 0.001} {
            fail "resistor chain: pieces $k and [expr {$k + 1}] meet at unequal heights"
        }
        rect m1 [expr {$xa - 0.23}] [expr {$ya - 0.145}] [expr {$xb + 0.23}] [expr {$ya + 0.145}]
    }
    # Free ends get a pad for their via
    lassign [lindex $heads 0] x bottom top
    set first [list $x $bottom]
    rect m1 [expr {$x - 0.23}] [expr {$bottom - 0.2}] [expr {$x + 0.23}] [expr {$bottom + 0.2}]
    lassign [lindex $heads end] x bottom top
    set last [list $x [expr {[llength $heads] % 2 == 1 ? $top : $bottom}]]
    rect m1 [expr {$x - 0.23}] [expr {[lindex $last 1] - 0.2}] [expr {$x + 0.23}] [expr {[lindex $last 1] + 0.2}]
    return [list $first $last]
}

# Resistor chain end
# A vss end is strapped down to the vss rail on metal1 and a vdd end climbs to the vdd rail on
# metal2. Any other end climbs on metal2 to its net's track, which runs on metal3 to x_edge,
# the left edge of the row pair beside the block.
proc chain_end {pair end net x_edge} {
    lassign $end x y
    set rail_height [dict get $pair rail_height]
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.23}] 0 [expr {$x + 0.23}] $y
        return
    }
    via1 $x $y
    if {$net eq "vdd"} {
        set y_rail [expr {[dict get $pair y_vdd] + $rail_height / 2.0}]
        rect m2 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $y_rail
        via1 $x $y_rail
        return
    }
    if {![dict exists $pair track_y $net]} {
        fail "resistor end on $net: the net has no track"
    }
    set yt [dict get $pair track_y $net]
    rect m2 [expr {$x - 0.145}] [expr {min($y, $yt)}] [expr {$x + 0.145}] [expr {max($y, $yt)}]
    via2 $x $yt
    rect m3 [expr {$x - 0.145}] [expr {$yt - 0.1}] $x_edge [expr {$yt + 0.1}]
}

# Equal pieces of a resistor
# The fewest pieces, an even count so both chain ends are at the bottom, each no longer than
# max_length and on the 5 nm grid.
proc resistor_pieces {length max_length} {
    for {set k 2} {$k <= 200} {incr k 2} {
        set piece [expr {$length / $k}]
        if {$piece <= $max_length && abs($piece / 0.005 - round($piece / 0.005)) < 1e-6} {
            return [lrepeat $k [snap $piece]]
        }
    }
    fail "a resistor of $length um cannot be cut into equal pieces of at most $max_length um"
}
