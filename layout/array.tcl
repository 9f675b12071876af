# ----------------------------------------------------------------------------
# array.tcl  bank and replica resistor array layout
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/array.tcl   (writes $env(ARRAY_GDS))

# ---------------------------------------------------------------- geometry
# um; the unit generator draws its contact heads 30.865 um from the centre
set pitch       0.83
set head        30.865
set head_inner  28.76
set track_pitch 0.8
set track_width 0.4
set dummies     2
set device_pitch 6.0

# ---------------------------------------------------------------- pattern
# Left half of the row, outer end to centre. Each entry places one bank and
# one replica string side by side; the right half is the mirror image, and a
# half string is completed by its mirror through a mid node.
set plan {
    b0 half 64  b1 half 32  b2 half 16  b3 half 8  b4 half 4
    b6 full 4   b6 full 4   b5 full 6   b5 half 6
}
for {set string 0} {$string < 14} {incr string} {lappend plan r0 full 6}
lappend plan r0 half 6

set branches {r0 b6 b5 b4 b3 b2 b1 b0}
set switch_width {b6 10 b5 5 b4 2.5 b3 1 b2 1 b1 1 b0 1}
set sides {bank {BANKTOP BC} rep {REPTOP RC}}

proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {kind x y} {
    set half [expr {$kind == 1 ? 0.13 : 0.14}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${kind}_draw
}

# ---------------------------------------------------------------- device cells
cellname create unit
load unit
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set params l 57.63
dict set params guard 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $params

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

# ---------------------------------------------------------------- netlist of the row
# Unit k of a string is entered at the top when k is even. term maps
# "column end" to its net.
set count [expr {2 * $dummies}]
foreach {branch kind units} $plan {
    incr count [expr {4 * ($kind eq "half" ? $units / 2 : $units)}]
}
set columns $count
set internal 0

proc chain {cols first last} {
    global term internal
    set net $first
    set n [llength $cols]
    for {set k 0} {$k < $n} {incr k} {
        set column [lindex $cols $k]
        dict set term "$column [expr {$k % 2 ? "b" : "t"}]" $net
        set net [expr {$k == $n - 1 ? $last : "n[incr internal]"}]
        dict set term "$column [expr {$k % 2 ? "t" : "b"}]" $net
    }
}

set term [dict create]
set column $dummies
set entry 0
foreach {branch kind units} $plan {
    set order [expr {$entry % 2 ? {rep bank} : {bank rep}}]
    incr entry
    foreach side $order {
        set length [expr {$kind eq "half" ? $units / 2 : $units}]
        set left {}
        set right {}
        for {set k 0} {$k < $length} {incr k} {
            lappend left $column
            lappend right [expr {$columns - 1 - $column}]
            incr column
        }
        set head_net ${side}_${branch}_g
        set foot_net [expr {$branch eq "r0" ? "VSS" : "${side}_${branch}_sw"}]
        if {$kind eq "half"} {
            chain $left $head_net ${side}_${branch}_m
            chain $right $foot_net ${side}_${branch}_m
        } else {
            chain $left $head_net $foot_net
            chain $right $head_net $foot_net
        }
    }
}
for {set k 0} {$k < $dummies} {incr k} {
    foreach dummy [list $k [expr {$columns - 1 - $k}]] {
        dict set term "$dummy t" VSS
        dict set term "$dummy b" VSS
    }
}

# ---------------------------------------------------------------- units
for {set column 0} {$column < $columns} {incr column} {
    box [um [expr {$column * $pitch}]] 0um [um [expr {$column * $pitch}]] 0um
    getcell unit child 0 0
}

# ---------------------------------------------------------------- devices
# Pieces and switches sit in one row above the top channel, and each reaches
# its track through a metal3 drop, clear of the units' metal1 stubs.
set nets [dict create]
dict for {key net} $term {dict lappend nets $net $key}

proc adjacent {keys} {
    lassign $keys first second
    expr {[llength $keys] == 2 && [lindex $first 1] eq [lindex $second 1]
          && abs([lindex $first 0] - [lindex $second 0]) == 1}
}

set order {}
foreach branch $branches {
    foreach side {bank rep} {
        foreach kind {g m sw} {
            set net ${side}_${branch}_$kind
            if {[dict exists $nets $net] && ![adjacent [dict get $nets $net]]} {
                lappend order $net
            }
        }
    }
}
set tracks(t) {}
set tracks(b) {}
foreach net $order {
    lappend tracks([lindex [dict get $nets $net] 0 1]) $net
}
lappend tracks(t) BANKTOP REPTOP

# VSS holds the inner track of both channels
foreach end {t b} sign {1 -1} {
    set index 1
    foreach net $tracks($end) {
        set track_y($net) [expr {$sign * ($head + 1.0 + $index * $track_pitch)}]
        incr index
    }
}
set track_y(VSS) [expr {$head + 1.0}]
set base [expr {$track_y(REPTOP) + 3.0}]

set devices {}
foreach branch $branches {
    foreach side {bank rep} {lappend devices piece $side $branch}
    if {$branch ne "r0"} {
        foreach side {bank rep} {lappend devices switch $side $branch}
    }
}
set x [expr {($columns - 1) * $pitch / 2.0 - ([llength $devices] / 3 - 1) * $device_pitch / 2.0}]
set drops {}
foreach {device side branch} $devices {
    set pins [dict get $sides $side]
    if {$device eq "piece"} {
        set y [expr {$base + 3.31}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell piece child 0 0
        lappend drops [expr {$x - 0.7}] [expr {$y + 2.29}] [lindex $pins 0]
        lappend drops [expr {$x + 0.7}] [expr {$y - 2.29}] ${side}_${branch}_g
    } else {
        set width [dict get $switch_width $branch]
        set y [expr {$base + $width / 2.0 + 3.0}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell switch_[string map {. p} $width] child 0 0
        set top [expr {$y + $width / 2.0 + $raise - 0.18}]
        lappend drops [expr {$x - 0.55}] $top VSS
        lappend drops [expr {$x + 0.55}] $top ${side}_${branch}_sw
        set gate [lindex $pins 1][string index $branch 1]
        rect metal1 [expr {$x - 0.145}] [expr {$base + 0.5}] [expr {$x + 0.145}] \
            [expr {$y - $width / 2.0 + $raise - 0.3}]
        set label_at($gate) [list $x [expr {$base + 0.8}] metal1]
    }
    set x [expr {$x + $device_pitch}]
}

# ---------------------------------------------------------------- straps
# A net of two neighbouring ends is bridged in metal1 at the heads; every
# other net gets its own metal2 track, metal1 stubs from the units and
# metal3 drops from the devices.
foreach {x y net} $drops {
    via 1 $x $y
    via 2 $x $y
    rect metal3 [expr {$x - 0.2}] $track_y($net) [expr {$x + 0.2}] $y
    via 2 $x $track_y($net)
    lappend reach($net) $x
}

dict for {net keys} $nets {
    if {[adjacent $keys]} {
        lassign $keys first second
        set column [expr {min([lindex $first 0], [lindex $second 0])}]
        set sign [expr {[lindex $first 1] eq "t" ? 1 : -1}]
        rect metal1 [expr {$column * $pitch - 0.125}] [expr {$sign * $head_inner}] \
            [expr {($column + 1) * $pitch + 0.125}] [expr {$sign * $head}]
        continue
    }
    foreach key $keys {
        lassign $key column end
        set x [expr {$column * $pitch}]
        set sign [expr {$end eq "t" ? 1 : -1}]
        set y [expr {$net eq "VSS" ? $sign * ($head + 1.0) : $track_y($net)}]
        rect metal1 [expr {$x - 0.125}] [expr {$sign * $head_inner}] [expr {$x + 0.125}] $y
        via 1 $x $y
        lappend reach($net) $x
    }
}

set vss_x -1.5
foreach net [concat $tracks(t) $tracks(b)] {
    set xs [lsort -real $reach($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$track_y($net) - $track_width / 2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$track_y($net) + $track_width / 2}]
    set label_at($net) [list [expr {[lindex $xs 0] - 0.35}] $track_y($net) metal2]
}
foreach end {t b} sign {1 -1} {
    set xs [lsort -real [concat $reach(VSS) $vss_x]]
    set y [expr {$sign * ($head + 1.0)}]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track_width / 2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$y + $track_width / 2}]
}
rect metal2 [expr {$vss_x - 0.2}] [expr {-$head - 1.0}] [expr {$vss_x + 0.2}] [expr {$head + 1.0}]
set label_at(VSS) [list $vss_x 0 metal2]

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
