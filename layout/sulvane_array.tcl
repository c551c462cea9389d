# Sulvane source and switch array

# Run from the project's root with make layout. Lengths are in um.
crashbackups stop
drc off
set output build/layout/sulvane_array.gds

# Grid
set unit_width 3.6     ;# cascode, tail gap and source side by side, 0.23 um of diffusion space to the next unit
set unit_height 11.6   ;# 10 um cascode, its gate contact and the substrate tap between rows
set columns 34         ;# 32 units and the dummy ring
set rows 11            ;# 9 units and the dummy ring
set centre_row 5
set right [expr {$columns * $unit_width}]

# Heights above the grid
set bus_bottom 128.8   ;# first of the 20 common-node buses, 1 um apart
set switch_base 150.6  ;# bottom of every switch's diffusion; the row's tap runs 0.6 um below
set common_bar 151.05  ;# Metal2 bars that join a pair's common node
set drain_bar 151.85   ;# Metal2 bars that join a switch's drains, where its leaf starts
set gate_levels {163.65 164.45}  ;# Metal2 links from a binary pair's gates to its tied-off gate devices
set tree_bottom 167.0  ;# first TopMetal1 track of the output tree
set tree_pitch 3.28    ;# TopMetal1 width and space, 1.64 um each

# Layers
# Metal1 inside the units and in the taps; Metal2 for the bias rails across the grid and the switch row's bars;
# Metal3 and Metal4 for the common nodes; Metal5 and TopMetal1 for the output tree.

# Quads of the 16-unit groups
# Each entry is a group's quad in the upper right quadrant (quad column 8 to 15, quad row 2 or 3). The group also
# takes the mirror images (15-c, r), (c, 3-r) and (15-c, 3-r), so linear gradients and the x-y term cancel in every
# group. The quads go to t1..t15 in an order that keeps the running sums of the x^2 and y^2 errors small over the
# thermometer codes; MSB0, which feeds only the replica, takes the corners.
set quads {
    t1 10 2   t2 14 3   t3 9 2    t4 10 3   t5 15 2   t6 9 3    t7 11 2   t8 11 3
    t9 13 2   t10 8 3   t11 14 2  t12 12 3  t13 8 2   t14 13 3  t15 12 2  m0 15 3
}

# Centre row, unit columns 0 to 31
# Binary units mirror about the centre; b0's single unit faces a dummy.
set centre_units {
    - - - - - - - -   b2 b3 b3 b1 b3 b2 b3 -   b0 b3 b2 b3 b1 b3 b3 b2   - - - - - - - -
}
# Binary groups: quad column of the trunk, height of the track above the row's base
set binary {b3 {7 1.2} b2 {8 2.2} b1 {6 3.2} b0 {9 4.2}}

# Switch row: 32 slots of one unit width under the 32 leaves of the tree
# A binary pair's tied-off gate devices sit in the slot beside it. MSB0 feeds the replica and stays off the tree.
set slots {
    - - - -   t1 t2 t3 t4 t5 t6 t7 t8   b3 b3d b2 b2d b1d b1 b0d b0   t9 t10 t11 t12 t13 t14 t15 m0   - - - -
}
# Finger width and fingers, as in the switch schematics (24u as two fingers of 12u; 14.6u and 13.4u as two)
set switch_sizes {
    t {12 2}   m0 {12 2}   b0 {2 1}   b1 {3.5 1}   b2 {6 1}   b3 {12 1}
    b0d {7.3 2}   b1d {6.7 2}   b2d {10 1}   b3d {5.6 1}
}

# Drawing helpers
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a stack of vias centred on x, y
proc vias {layers x y {width 0.3} {height 0.3}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    foreach layer $layers {rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]}
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc span {values} {list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]}

# Place a cell with its origin at x, y
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Make an sg13_lv_nmos with its gate contact on top, no vias and no guard ring, once for each size
proc device {width length fingers} {
    global devices
    set size "$width $length $fingers"
    if {![info exists devices($size)]} {
        set devices($size) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l $length nf $fingers m 1 \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    return $devices($size)
}

# Unit cells
# The cascode's centre is at x 0.6 and the source device's 1.79 um to its right; both diffusions start 0.505 um
# above the cell's base, where the row's tap strip runs.
puts "sulvane_array: unit cells"
set cascode [device 10 0.3 1]   ;# schematic's cascode, 10u/0.3u
set source [device 6 1.5 1]     ;# schematic's source, 6u/1.5u
foreach kind {unit dummy} {
    load sulvane_array_$kind
    place $cascode 0.6 5.6
    place $source 2.39 3.6
    # join the cascode's source to the source device's drain
    rect m1 0.81 0.575 1.58 6.435
    # tie the source device's source to the tap strip
    rect m1 3.20 -0.15 3.46 0.6
    if {$kind eq "unit"} {
        # bring both gates up to the bias rails
        vias via1 0.6 10.795
        vias via1 2.39 6.795
    } else {
        # tie drain, tail and both gates to vss
        rect m1 0.13 -0.15 0.39 0.6
        rect m1 0.81 -0.15 1.58 0.6
        rect m1 0.45 10.645 0.75 11.75
        rect m1 2.9 6.3 3.46 6.805
    }
}

load sulvane_array

# Give every grid position its group, or - for a dummy
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {set unit($column,$row) -}
}
foreach {group c r} $quads {
    foreach qc [list $c [expr {15 - $c}]] {
        foreach qr [list $r [expr {3 - $r}]] {
            set base [expr {$qr < 2 ? 1 + 2 * $qr : 2 + 2 * $qr}]
            foreach {dc dr} {0 0 1 0 0 1 1 1} {set unit([expr {1 + 2 * $qc + $dc}],[expr {$base + $dr}]) $group}
        }
    }
}
set column 1
foreach group $centre_units {set unit($column,$centre_row) $group; incr column}

# Place the units
puts "sulvane_array: $columns x $rows units"
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set line {}
    for {set column 0} {$column < $columns} {incr column} {
        set kind [expr {$unit($column,$row) eq "-" ? "dummy" : "unit"}]
        place sulvane_array_$kind [expr {$column * $unit_width}] [expr {$row * $unit_height}]
        append line [format %4s $unit($column,$row)]
    }
    puts "  row $row:$line"
}

# Substrate taps between the rows and under the switches, joined by vss bars at both sides
set switch_tap [expr {$switch_base - 0.6}]
for {set row 0} {$row <= $rows} {incr row} {lappend tap_heights [expr {$row * $unit_height}]}
foreach y [concat $tap_heights $switch_tap] {
    rect psc -1.0 [expr {$y - 0.15}] [expr {$right + 1.0}] [expr {$y + 0.15}]
}
rect m1 -1.5 -0.15 -0.5 [expr {$switch_tap + 0.15}]
rect m1 [expr {$right + 0.5}] -0.15 [expr {$right + 1.5}] [expr {$switch_tap + 0.15}]
pin vss m1 -1.5 0 -0.5 $switch_tap

# Bias rails on Metal2, fed from Metal3 straps at both ends
foreach {net left_strap right_strap height} [list vsource -4.2 [expr {$right + 3.6}] 6.795 \
                                                  vcascode -3.0 [expr {$right + 2.4}] 10.795] {
    set low [expr {$unit_height + $height}]
    set high [expr {($rows - 2) * $unit_height + $height}]
    foreach x [list $left_strap $right_strap] {
        rect m3 $x [expr {$low - 0.15}] [expr {$x + 0.6}] [expr {$high + 0.15}]
        pin $net m3 $x $low [expr {$x + 0.6}] $high
    }
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $unit_height + $height}]
        rect m2 $left_strap [expr {$y - 0.15}] [expr {$right_strap + 0.6}] [expr {$y + 0.15}]
        vias via2 [expr {$left_strap + 0.3}] $y
        vias via2 [expr {$right_strap + 0.3}] $y
    }
}

# Drains up to Metal3
# A unit's drain climbs to a Metal3 segment across its quad, or in the centre row to its binary group's track.
puts "sulvane_array: common nodes"
set drain_x 0.26        ;# cascode's drain strip in a unit
set segment_height 8.6  ;# quad segments above a row's base
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set column 1} {$column < $columns - 1} {incr column} {
        set group $unit($column,$row)
        if {$group eq "-"} continue
        set height [expr {$row == $centre_row ? [lindex [dict get $binary $group] 1] : $segment_height}]
        set x [expr {$column * $unit_width + $drain_x}]
        set y [expr {$row * $unit_height + $height}]
        vias {via1 via2} $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Trunks on Metal4
# In each quad column a thermometer group's two quads share one trunk. trunk_x keeps where a group's trunks run,
# and trunk_taps the heights of the segments that each one taps.
foreach {group c r} $quads {
    set slot [expr {$r == 3 ? 0 : 1}]
    set tapped [expr {$r == 3 ? {1 2 8 9} : {3 4 6 7}}]
    foreach qc [list $c [expr {15 - $c}]] {
        set x0 [expr {(1 + 2 * $qc) * $unit_width}]
        set x [expr {$x0 + 1.2 + 2.4 * $slot}]
        lappend trunk_x($group) $x
        foreach row $tapped {
            set y [expr {$row * $unit_height + $segment_height}]
            rect m3 [expr {$x0 + 0.11}] [expr {$y - 0.2}] [expr {$x0 + 7.05}] [expr {$y + 0.2}]
            vias via3 $x $y
            lappend trunk_taps($group,$x) $y
        }
    }
}
foreach {group where} $binary {
    lassign $where qc height
    set x [expr {(1 + 2 * $qc) * $unit_width + 6.0}]
    set y [expr {$centre_row * $unit_height + $height}]
    set xs [list $x]
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {$unit($column,$centre_row) eq $group} {lappend xs [expr {$column * $unit_width + $drain_x}]}
    }
    lassign [span $xs] left right
    rect m3 [expr {$left - 0.15}] [expr {$y - 0.2}] [expr {$right + 0.15}] [expr {$y + 0.2}]
    vias via3 $x $y
    lappend trunk_x($group) $x
    lappend trunk_taps($group,$x) $y
}

# Switch pairs
# Device a (drain to outp) sits 1.0 um into its slot and device b (outn) 2.53 um in. A pair's common node runs down
# a Metal2 stub to its bus; its drains climb to the tree's leaves, 1.2 and 2.1 um into the slot.
puts "sulvane_array: switch row"
proc slot_x {slot} {expr {3.6 + 3.6 * $slot}}

# Place a switch device with a via on its gate; returns the via's height
proc switch_device {x width fingers} {
    global switch_base
    place [device $width 0.13 $fingers] $x [expr {$switch_base + $width / 2.0 + 0.095}]
    set head [expr {$switch_base + $width + 0.14}]
    if {$fingers == 2} {rect m1 [expr {$x - 0.385}] $head [expr {$x + 0.385}] [expr {$head + 0.16}]}
    vias via1 $x [expr {$head + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$head - 0.1}] [expr {$x + 0.15}] [expr {$head + 0.4}]
    return [expr {$head + 0.15}]
}

# Drain and common strips of a device, as offsets from its centre
proc strips {fingers} {expr {$fingers == 2 ? {{-0.51 0.51} {0}} : {{-0.255} {0.255}}}}

set bus 0
for {set slot 0} {$slot < 32} {incr slot} {
    set group [lindex $slots $slot]
    if {$group eq "-" || [string match *d $group]} continue
    set x0 [slot_x $slot]
    lassign [dict get $switch_sizes [expr {[string match t* $group] ? "t" : $group}]] width fingers
    lassign [strips $fingers] drains commons
    set common_x {}
    set devices_x [list [expr {$x0 + 1.0}] [expr {$x0 + 2.53}]]
    set leaves_x [list [expr {$x0 + 1.2}] [expr {$x0 + 2.1}]]
    foreach side {p n} x $devices_x leaf $leaves_x {
        set pad [switch_device $x $width $fingers]
        pin ${group}_$side m2 [expr {$x - 0.15}] [expr {$pad - 0.15}] [expr {$x + 0.15}] [expr {$pad + 0.15}]
        set gate($group,$side) [list $x $pad]
        set leaf_x($group,$side) $leaf
        # join the drains and climb to the leaf
        set xs [list $leaf]
        foreach offset $drains {
            vias via1 [expr {$x + $offset}] $drain_bar 0.2
            lappend xs [expr {$x + $offset}]
        }
        lassign [span $xs] left right
        rect m2 [expr {$left - 0.15}] [expr {$drain_bar - 0.2}] [expr {$right + 0.15}] [expr {$drain_bar + 0.2}]
        vias {via2 via3 via4} $leaf $drain_bar
        foreach layer {m3 m4} {
            rect $layer [expr {$leaf - 0.15}] [expr {$drain_bar - 0.25}] \
                [expr {$leaf + 0.15}] [expr {$drain_bar + 0.25}]
        }
        foreach offset $commons {
            vias via1 [expr {$x + $offset}] $common_bar 0.2
            lappend common_x [expr {$x + $offset}]
        }
    }
    lassign [span $common_x] left right
    rect m2 [expr {$left - 0.1}] [expr {$common_bar - 0.15}] [expr {$right + 0.1}] [expr {$common_bar + 0.15}]

    # run the common node down to its bus, and the bus across to the trunks
    set stub [expr {$x0 + 1.765}]
    set y [expr {$bus_bottom + $bus}]
    rect m2 [expr {$stub - 0.2}] $y [expr {$stub + 0.2}] [expr {$common_bar + 0.15}]
    vias via2 $stub [expr {$y + 0.25}]
    lassign [span [concat $trunk_x($group) $stub]] left right
    rect m3 [expr {$left - 0.4}] $y [expr {$right + 0.4}] [expr {$y + 0.5}]
    foreach x $trunk_x($group) {
        set bottom [expr {[lindex [span $trunk_taps($group,$x)] 0] - 0.3}]
        rect m4 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] [expr {$y + 0.5}]
        vias via3 $x [expr {$y + 0.25}]
    }
    incr bus
}

# Tied-off gate devices of the binary pairs
# Each takes its pair's gate over the row on Metal2: the net whose two devices are neighbours on the lower level,
# the other on the upper level above it.
for {set slot 0} {$slot < 32} {incr slot} {
    set group [lindex $slots $slot]
    if {![string match b?d $group]} continue
    set pair [string range $group 0 1]
    set x0 [slot_x $slot]
    lassign [dict get $switch_sizes $group] width fingers
    set links {}
    foreach side {n p} x [list [expr {$x0 + 1.0}] [expr {$x0 + 2.53}]] {
        set pad [switch_device $x $width $fingers]
        # tie drains and sources to the tap below
        foreach offset [concat {*}[strips $fingers]] {
            rect m1 [expr {$x + $offset - 0.13}] [expr {$switch_tap - 0.15}] \
                [expr {$x + $offset + 0.13}] [expr {$switch_base + 0.1}]
        }
        lassign $gate($pair,$side) pair_x pair_pad
        lappend links [list [expr {abs($x - $pair_x)}] $x $pad $pair_x $pair_pad]
    }
    foreach link [lsort -real -index 0 $links] level $gate_levels {
        lassign $link distance x pad pair_x pair_pad
        foreach {column from} [list $x $pad $pair_x $pair_pad] {
            rect m2 [expr {$column - 0.15}] $from [expr {$column + 0.15}] [expr {$level + 0.15}]
        }
        rect m2 [expr {min($x, $pair_x) - 0.15}] [expr {$level - 0.15}] \
            [expr {max($x, $pair_x) + 0.15}] [expr {$level + 0.15}]
    }
}

# Output tree
# A binary tree over the 32 slots, TopMetal1 across and Metal5 up, outp and outn 0.9 um apart. A branch with no
# pair under it is left out, so every leaf reaches the root over the same lengths, widths and vias.
puts "sulvane_array: output tree"
set tree_pairs {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3}
set riser_widths {0.62 0.62 1.64 3.0 5.0}  ;# Metal5 up to each level, from one leaf's current to half the output's

proc used {level index} {
    global slots tree_pairs
    set size [expr {1 << $level}]
    foreach group [lrange $slots [expr {$index * $size}] [expr {($index + 1) * $size - 1}]] {
        if {$group in $tree_pairs} {return 1}
    }
    return 0
}
proc node_x {level index} {expr {[slot_x [expr {$index << $level}]] + 1.2 + 1.8 * ((1 << $level) - 1)}}
proc track {level side} {
    global tree_bottom tree_pitch
    expr {$tree_bottom + $tree_pitch * (2 * ($level - 1) + ($side eq "n"))}
}

# Edges of a riser up to a level: outp widens to the left and outn to the right, away from each other
proc riser {side x level} {
    set width [lindex $::riser_widths [expr {$level - 1}]]
    if {$side eq "p"} {return [list [expr {$x + 0.31 - $width}] [expr {$x + 0.31}]]}
    return [list [expr {$x - 0.31}] [expr {$x - 0.31 + $width}]]
}

foreach side {p n} shift {0 0.9} {
    for {set level 1} {$level <= 5} {incr level} {
        for {set index 0} {$index < (32 >> $level)} {incr index} {
            if {![used $level $index]} continue
            set y [track $level $side]
            set node [expr {[node_x $level $index] + $shift}]
            set edges [expr {$level < 5 ? [riser $side $node [expr {$level + 1}]] : {}}]
            foreach child [list [expr {2 * $index}] [expr {2 * $index + 1}]] {
                if {![used [expr {$level - 1}] $child]} continue
                set x [expr {[node_x [expr {$level - 1}] $child] + $shift}]
                lassign [riser $side $x $level] left right
                if {$level == 1} {
                    set from [expr {$drain_bar - 0.15}]
                } else {
                    set from [expr {[track [expr {$level - 1}] $side] - 0.31}]
                    rect via5 $left $from $right [expr {$from + 0.62}]
                }
                rect m5 $left $from $right [expr {$y + 0.31}]
                rect via5 $left [expr {$y - 0.31}] $right [expr {$y + 0.31}]
                lappend edges $left $right
            }
            # join the risers on TopMetal1, 0.42 um past their outer vias
            lassign [span $edges] left right
            rect m6 [expr {$left - 0.32}] [expr {$y - 0.82}] [expr {$right + 0.32}] [expr {$y + 0.82}]
        }
    }
    set y [track 5 $side]
    set x [expr {[node_x 5 0] + $shift}]
    pin out$side m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]

    # run MSB0's drains up as far as a leaf, for the replica
    set x $leaf_x(m0,$side)
    set y [expr {[track 1 $side] + 0.31}]
    rect m5 [expr {$x - 0.31}] [expr {$drain_bar - 0.15}] [expr {$x + 0.31}] $y
    pin replica_$side m5 [expr {$x - 0.31}] [expr {$y - 1.0}] [expr {$x + 0.31}] $y
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "sulvane_array: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write $output
puts "wrote $output"
quit -noprompt
