# ----------------------------------------------------------------------------
# array.tcl  bank and replica resistor array layout
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/array.tcl   (writes $env(ARRAY_GDS))

# ---------------------------------------------------------------- geometry
# um. The unit generator draws its head metal1 from 26.415 to 28.52 um off
# the centre, and the 2 um dummy's from 0.945 to 3.05 um.
set pitch         0.83
set unit_length   52.94
set head          28.52
set head_inner    26.415
set dummy_length  2.0
set dummy_head    3.05
set dummy_inner   0.945
set dummy_half    3.28
set gap           0.6
set track_pitch   0.56
set track_width   0.38
set riser_width   0.4
set end_dummies   2
set device_pitch  6.0
set rows          3

# ---------------------------------------------------------------- pattern
# plan(0) fills the bottom row from left to right, and the top row is its
# image turned through 180 degrees. plan(1) fills the left half of the centre
# row from its outer end, and the right half is its mirror image. Each entry
# places one bank and one replica string side by side, and a half string is
# completed by its image through a mid node. Strings of the centre row are
# entered from the top and bottom in turn, to balance the two inner channels.
set plan(0) {b1 half 32  b3 half 8  b6 full 4  b6 full 4  b5 full 6}
for {set string 0} {$string < 11} {incr string} {lappend plan(0) r0 full 5}
set plan(1) {b0 half 64  b2 half 16  b5 half 6  b4 half 4}

set branches {r0 b6 b5 b4 b3 b2 b1 b0}
set switch_width {b6 10 b5 5 b4 2.5 b3 1 b2 1 b1 1 b0 1}
set sides {bank {BANKTOP BC} rep {REPTOP RC}}

proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
# The centre is snapped to the grid first. A centre off the grid rounds the
# box to 0.255 um, and the kit's via procedure then draws nothing.
proc via {kind x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    set half [expr {$kind == 1 ? 0.13 : 0.14}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${kind}_draw
}
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# ---------------------------------------------------------------- device cells
proc resistor {cell length} {
    cellname create $cell
    load $cell
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $length
    dict set params guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
}
resistor unit $unit_length
resistor dummy $dummy_length

cellname create piece
load piece
set params [sky130::sky130_fd_pr__res_generic_po_defaults]
dict set params w 2.4
dict set params l 2.42
dict set params guard 0
sky130::sky130_fd_pr__res_generic_po_draw $params

# Each switch has its gate contact at the bottom and a local-interconnect
# bridge from its guard ring to the source, so the body is VSS. Without the
# top gate contact the generator moves the device up by 0.155 um.
set raise 0.155
foreach width [lsort -unique [dict values $switch_width]] {
    set cell switch_[string map {. p} $width]
    cellname create $cell
    load $cell
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w $width
    dict set params l 0.15
    dict set params topc 0
    sky130::sky130_fd_pr__nfet_01v8_draw $params
    rect locali -0.875 -0.1 -0.135 0.1
    set top [expr {$width / 2.0 + $raise}]
    rect metal1 -0.73 [expr {$top - 0.36}] -0.105 $top
    rect metal1 0.105 [expr {$top - 0.36}] 0.73 $top
}

cellname create array
load array

# ---------------------------------------------------------------- netlist of the array
# A unit's place is "row column", and term maps "row column end" to its net.
# The first unit of a string is entered at the given end.
proc chain {places first last end} {
    global term internal
    set net $first
    set count [llength $places]
    for {set k 0} {$k < $count} {incr k} {
        set exit [dict get {t b b t} $end]
        dict set term "[lindex $places $k] $end" $net
        set net [expr {$k == $count - 1 ? $last : "n[incr internal]"}]
        dict set term "[lindex $places $k] $exit" $net
        set end $exit
    }
}

proc width {entries} {
    set sum 0
    foreach {branch kind units} $entries {
        incr sum [expr {2 * ($kind eq "half" ? $units / 2 : $units)}]
    }
    return $sum
}
set active(0) [width $plan(0)]
set active(1) [expr {2 * [width $plan(1)]}]
set columns [expr {max($active(0), $active(1)) + 2 * $end_dummies}]
for {set row 0} {$row < $rows} {incr row} {
    set start($row) [expr {($columns - $active([expr {$row == 1}])) / 2}]
}

set term [dict create]
set internal 0
set entry 0
foreach row {0 1} {
    set column $start($row)
    set image_row [expr {$rows - 1 - $row}]
    set index 0
    foreach {branch kind units} $plan($row) {
        set order [expr {$entry % 2 ? {rep bank} : {bank rep}}]
        incr entry
        set end [expr {$row == $image_row && $index % 2 ? "b" : "t"}]
        incr index
        set image_end [expr {$row == $image_row ? $end : "b"}]
        foreach side $order {
            set length [expr {$kind eq "half" ? $units / 2 : $units}]
            set places {}
            set images {}
            for {set k 0} {$k < $length} {incr k} {
                lappend places "$row $column"
                lappend images "$image_row [expr {$columns - 1 - $column}]"
                incr column
            }
            set head_net ${side}_${branch}_g
            set foot_net [expr {$branch eq "r0" ? "VSS" : "${side}_${branch}_sw"}]
            if {$kind eq "half"} {
                chain $places $head_net ${side}_${branch}_m $end
                chain $images $foot_net ${side}_${branch}_m $image_end
            } else {
                chain $places $head_net $foot_net $end
                chain $images $head_net $foot_net $image_end
            }
        }
    }
}

# every place left over is a dummy
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![dict exists $term "$row $column t"]} {
            dict set term "$row $column t" VSS
            dict set term "$row $column b" VSS
        }
    }
}

# ---------------------------------------------------------------- bands
# A net of two neighbouring ends is bridged in metal1 at the heads. Every
# other net gets a metal2 track in the band of each row end it reaches, VSS
# nearest the heads.
set nets [dict create]
dict for {key net} $term {dict lappend nets $net $key}

proc adjacent {keys} {
    lassign $keys first second
    expr {[llength $keys] == 2 && [lindex $first 0] == [lindex $second 0]
          && [lindex $first 2] eq [lindex $second 2]
          && abs([lindex $first 1] - [lindex $second 1]) == 1}
}

set order VSS
foreach branch $branches {
    foreach side {bank rep} {
        foreach kind {g m sw} {lappend order ${side}_${branch}_$kind}
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach end {t b} {set band($row,$end) {}}
}
foreach net $order {
    if {![dict exists $nets $net] || [adjacent [dict get $nets $net]]} continue
    foreach key [dict get $nets $net] {
        lassign $key row column end
        if {$net ni $band($row,$end)} {lappend band($row,$end) $net}
    }
}

# Channels that are images of each other are drawn equal, so the rows are
# evenly spaced and every branch keeps its centroid at the centre.
for {set row 1} {$row < $rows} {incr row} {
    set channel($row) [expr {[llength $band([expr {$row - 1}],t)] + [llength $band($row,b)] - 1}]
}
set row_y(0) 0.0
for {set row 1} {$row < $rows} {incr row} {
    set tracks [expr {max($channel($row), $channel([expr {$rows - $row}]))}]
    set row_y($row) [expr {$row_y([expr {$row - 1}]) + 2 * ($head + $gap) + $tracks * $track_pitch}]
}
for {set row 0} {$row < $rows} {incr row} {
    foreach end {t b} sign {1 -1} {
        set index 0
        foreach net $band($row,$end) {
            set track_y($row,$end,$net) [expr {$row_y($row) + $sign * ($head + $gap + $index * $track_pitch)}]
            incr index
        }
    }
}

# ---------------------------------------------------------------- units
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        box [um [expr {$column * $pitch}]] [um $row_y($row)] [um [expr {$column * $pitch}]] [um $row_y($row)]
        getcell unit child 0 0
    }
}

# A row of short dummies closes the ring above and below the array. Its heads
# are joined by metal1 bars that reach VSS at the risers.
set top_row [expr {$rows - 1}]
set outer_bottom [expr {[llength $band(0,b)] - 1}]
set outer_top [expr {[llength $band($top_row,t)] - 1}]
set dummy_y(bottom) [expr {$row_y(0) - $head - 2 * $gap - $outer_bottom * $track_pitch - $dummy_head}]
set dummy_y(top) [expr {$row_y($top_row) + $head + 2 * $gap + $outer_top * $track_pitch + $dummy_head}]
set bars {}
foreach edge {bottom top} {
    for {set column 0} {$column < $columns} {incr column} {
        box [um [expr {$column * $pitch}]] [um $dummy_y($edge)] [um [expr {$column * $pitch}]] [um $dummy_y($edge)]
        getcell dummy child 0 0
    }
    foreach sign {1 -1} {
        rect metal1 -0.125 [expr {$dummy_y($edge) + $sign * $dummy_inner}] \
            [expr {($columns - 1) * $pitch + 0.125}] [expr {$dummy_y($edge) + $sign * $dummy_head}]
        lappend bars [expr {$dummy_y($edge) + $sign * ($dummy_inner + $dummy_head) / 2}]
    }
}

# ---------------------------------------------------------------- devices
# Pieces and switches sit in one row above the array. Each pin drops to its
# tracks by a metal3 riser, and the tops are joined above the row.
set base [expr {$dummy_y(top) + $dummy_half + 1.5}]
set devices {}
foreach branch $branches {
    foreach side {bank rep} {lappend devices piece $side $branch}
    if {$branch ne "r0"} {
        foreach side {bank rep} {lappend devices switch $side $branch}
    }
}
set slots [expr {[llength $devices] / 3}]
set x [expr {($columns - 1) * $pitch / 2.0 - ($slots - 1) * $device_pitch / 2.0}]
set pins {}
set spare {}
foreach {device side branch} $devices {
    set pin_nets [dict get $sides $side]
    if {$device eq "piece"} {
        set y [expr {$base + 3.31}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell piece child 0 0
        lappend pins [expr {$x - 0.7}] [expr {$y + 2.29}] [lindex $pin_nets 0]
        lappend pins [expr {$x + 0.7}] [expr {$y - 2.29}] ${side}_${branch}_g
    } else {
        set width [dict get $switch_width $branch]
        set y [expr {$base + $width / 2.0 + 3.0}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell switch_[string map {. p} $width] child 0 0
        set top [expr {$y + $width / 2.0 + $raise - 0.18}]
        lappend pins [expr {$x - 0.55}] $top VSS
        lappend pins [expr {$x + 0.55}] $top ${side}_${branch}_sw
        set gate [lindex $pin_nets 1][string index $branch 1]
        rect metal1 [expr {$x - 0.145}] [expr {$base + 0.5}] [expr {$x + 0.145}] \
            [expr {$y - $width / 2.0 + $raise - 0.3}]
        set label_at($gate) [list $x [expr {$base + 0.8}] metal1]
    }
    lappend spare [expr {$x + $device_pitch / 2.0}]
    set x [expr {$x + $device_pitch}]
}

# ---------------------------------------------------------------- straps
# Tracks first gather their reach, then each is drawn once from end to end.
dict for {net keys} $nets {
    if {[adjacent $keys]} {
        lassign $keys first second
        lassign $first row column end
        set column [expr {min($column, [lindex $second 1])}]
        set sign [expr {$end eq "t" ? 1 : -1}]
        rect metal1 [expr {$column * $pitch - 0.125}] [expr {$row_y($row) + $sign * $head_inner}] \
            [expr {($column + 1) * $pitch + 0.125}] [expr {$row_y($row) + $sign * $head}]
        continue
    }
    foreach key $keys {
        lassign $key row column end
        set x [expr {$column * $pitch}]
        set sign [expr {$end eq "t" ? 1 : -1}]
        set y $track_y($row,$end,$net)
        rect metal1 [expr {$x - 0.125}] [expr {$row_y($row) + $sign * $head_inner}] [expr {$x + 0.125}] $y
        via 1 $x $y
        lappend reach($row,$end,$net) $x
    }
}

# Risers: one from each device pin, and one from a spare slot for a mid
# node that has tracks in two bands
proc tracks_of {net} {
    global track_y
    set ys {}
    foreach name [array names track_y *,$net] {lappend ys $track_y($name)}
    return [lsort -real $ys]
}
set risers {}
set drops {}
foreach {x y net} $pins {
    stack $x $y
    if {$net in {BANKTOP REPTOP}} {
        lappend drops $x $y $net
        continue
    }
    set low [lindex [tracks_of $net] 0]
    if {$net eq "VSS"} {
        set low [lindex [lsort -real $bars] 0]
        foreach bar $bars {stack $x $bar}
    }
    lappend risers $x $low $y $net
}
foreach net [dict keys $nets] {
    set ys [tracks_of $net]
    if {[string match *_m $net] && [llength $ys] > 1} {
        set spare [lassign $spare x]
        lappend risers $x [lindex $ys 0] [lindex $ys end] $net
    }
}
foreach {x low high net} $risers {
    rect metal3 [expr {$x - $riser_width / 2}] $low [expr {$x + $riser_width / 2}] $high
    foreach name [array names track_y *,$net] {
        via 2 $x $track_y($name)
        lappend reach($name) $x
    }
}

foreach name [array names reach] {
    set xs [lsort -real $reach($name)]
    set y $track_y($name)
    rect metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - $track_width / 2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$y + $track_width / 2}]
}

# tops above the device row
set top_y(BANKTOP) [expr {$base + 14.5}]
set top_y(REPTOP) [expr {$top_y(BANKTOP) + $track_pitch}]
foreach {x y net} $drops {
    rect metal3 [expr {$x - $riser_width / 2}] $y [expr {$x + $riser_width / 2}] $top_y($net)
    via 2 $x $top_y($net)
    lappend reach_top($net) $x
}
foreach net {BANKTOP REPTOP} {
    set xs [lsort -real $reach_top($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$top_y($net) - $track_width / 2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$top_y($net) + $track_width / 2}]
    set label_at($net) [list [expr {[lindex $xs 0] - 0.35}] $top_y($net) metal2]
}
set label_at(VSS) [list -0.35 $track_y(0,b,VSS) metal2]

# ---------------------------------------------------------------- ports
set index 0
foreach port {BANKTOP REPTOP VSS BC6 BC5 BC4 BC3 BC2 BC1 BC0 RC6 RC5 RC4 RC3 RC2 RC1 RC0} {
    lassign $label_at($port) x y layer
    box [um $x] [um $y] [um $x] [um $y]
    label $port c $layer
    port $port make [incr index]
}

save array
gds write $env(ARRAY_GDS)
quit -noprompt
