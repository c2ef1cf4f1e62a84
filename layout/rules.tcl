#!/usr/bin/env tclsh
# usage: tclsh layout/rules.tcl LAYOUT.gds

# layers (GDS layer/datatype of ihp-sg13g2)
set layers {
    Activ 1/0  GatPoly 5/0  Cont 6/0  pSD 14/0  NWell 31/0
    Metal1 8/0  Metal2 10/0  Metal3 30/0  Metal4 50/0  Metal5 67/0  TopMetal2 134/0
}

# wide-metal spacing: rule, layer, then the width and the parallel run to exceed and the space needed (um)
set wide_rules {
    M1.e   Metal1    0.3  1.0 0.22
    M1.f   Metal1    10   10  0.6
    M2.e   Metal2    0.39 1.0 0.24
    M2.f   Metal2    10   10  0.6
    M3.e   Metal3    0.39 1.0 0.24
    M3.f   Metal3    10   10  0.6
    M4.e   Metal4    0.39 1.0 0.24
    M4.f   Metal4    10   10  0.6
    M5.e   Metal5    0.39 1.0 0.24
    M5.f   Metal5    10   10  0.6
    TM2.bR TopMetal2 5    50  5
}
set tie_distance 20.0

proc fail {message} {
    puts stderr "rules: $message"
    exit 2
}

# GDS stream

proc gds_real {bytes} {
    binary scan $bytes Wu word
    set value [expr {($word & 0xFFFFFFFFFFFFFF) / 2.0**56 * 16.0**((($word >> 56) & 0x7F) - 64)}]
    return [expr {$word >> 63 ? -$value : $value}]
}

# cells of a GDS file: name -> list of elements; also sets ::dbu (um per database unit)
proc read_gds {path} {
    if {[catch {open $path rb} file]} {
        fail "cannot read $path"
    }
    set data [read $file]
    close $file
    set size [string length $data]
    set cells [dict create]
    set offset 0
    set element {}
    set cell ""
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data @${offset}Sucu length type]} {
            fail "$path: truncated record at byte $offset"
        }
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            fail "$path: broken record at byte $offset"
        }
        if {$offset == 0 && $type != 0x00} {
            fail "$path: not a GDS stream"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            3 {
                set ::dbu [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set cell [string trimright $body "\0"]
                dict set cells $cell {}
            }
            7 {
                set cell ""
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                set kind [dict get {8 boundary 9 path 10 sref 11 aref 12 text 21 node 45 box} $type]
                set element [dict create kind $kind strans 0 angle 0 mag 1 width 0 pathtype 0]
            }
            13 - 14 - 46 {
                binary scan $body S value
                dict set element [dict get {13 layer 14 datatype 46 datatype} $type] $value
            }
            15 {
                binary scan $body I value
                dict set element width [expr {abs($value)}]
            }
            33 {
                binary scan $body S value
                dict set element pathtype $value
            }
            16 {
                binary scan $body I* points
                dict set element points $points
            }
            18 {
                dict set element name [string trimright $body "\0"]
            }
            19 {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su value
                dict set element strans $value
            }
            27 {
                dict set element mag [gds_real $body]
            }
            28 {
                dict set element angle [gds_real $body]
            }
            17 {
                if {$cell eq "" || ![dict exists $element kind]} {
                    fail "$path: element outside a cell at byte $offset"
                }
                dict lappend cells $cell $element
                set element {}
            }
        }
        incr offset $length
    }
    if {!$ended || ![info exists ::dbu]} {
        fail "$path: no library end or no units"
    }
    if {![dict size $cells]} {
        fail "$path: no cell"
    }
    return $cells
}

# a rectilinear polygon as rectangles, band by band between its vertex heights
proc polygon_rects {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set count [llength $xs]
    for {set i 0} {$i < $count - 1} {incr i} {
        if {[lindex $xs $i] != [lindex $xs $i+1] && [lindex $ys $i] != [lindex $ys $i+1]} {
            fail "a polygon edge is not horizontal or vertical, at [lindex $xs $i] [lindex $ys $i]"
        }
    }
    set rects {}
    set levels [lsort -integer -unique $ys]
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set middle [expr {($low + $high) / 2.0}]
        set crossings {}
        for {set i 0} {$i < $count - 1} {incr i} {
            set x [lindex $xs $i]
            if {$x != [lindex $xs $i+1]} {
                continue
            }
            set y1 [lindex $ys $i]
            set y2 [lindex $ys $i+1]
            if {min($y1, $y2) < $middle && $middle < max($y1, $y2)} {
                lappend crossings $x
            }
        }
        foreach {x1 x2} [lsort -integer $crossings] {
            lappend rects [list $x1 $low $x2 $high]
        }
    }
    return $rects
}

proc path_rects {points width} {
    set half [expr {$width / 2}]
    set rects {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            fail "a path segment is not horizontal or vertical, at $x1 $y1"
        }
        lappend rects [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
    return $rects
}

# transform of a placed cell: reflection about x first, then rotation, then the shift
proc place_rect {rect strans angle dx dy} {
    lassign $rect x1 y1 x2 y2
    set corners {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        if {$strans & 0x8000} {
            set y [expr {-$y}]
        }
        switch -- $angle {
            0 {}
            90 {lassign [list [expr {-$y}] $x] x y}
            180 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
            270 {lassign [list $y [expr {-$x}]] x y}
        }
        lappend corners [expr {$x + $dx}] [expr {$y + $dy}]
    }
    lassign $corners x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# rectangles of every wanted layer in a cell and below it: layer -> rects
proc flatten {cells name wanted {depth 0}} {
    global flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {$depth > 64} {
        fail "cell $name is placed inside itself"
    }
    set shapes [dict create]
    foreach element [dict get $cells $name] {
        set kind [dict get $element kind]
        if {$kind in {text node}} {
            continue
        }
        if {$kind in {boundary path box}} {
            set key [dict get $element layer]/[dict get $element datatype]
            if {$key ni $wanted} {
                continue
            }
            set points [dict get $element points]
            if {$kind eq "path"} {
                if {[dict get $element pathtype] ni {0 2}} {
                    fail "a path with rounded or custom ends on $key"
                }
                set width [dict get $element width]
                if {[dict get $element pathtype] == 2} {
                    set points [extend_path $points [expr {$width / 2}]]
                }
                set rects [path_rects $points $width]
            } else {
                set rects [polygon_rects $points]
            }
            dict lappend shapes $key {*}$rects
            continue
        }
        set child [dict get $element name]
        if {![dict exists $cells $child]} {
            fail "cell $name places the missing cell $child"
        }
        set angle [expr {round([dict get $element angle]) % 360}]
        if {abs([dict get $element angle] - round([dict get $element angle])) > 1e-9 || $angle % 90} {
            fail "cell $child is placed at $angle degrees"
        }
        if {abs([dict get $element mag] - 1.0) > 1e-9} {
            fail "cell $child is placed magnified"
        }
        set strans [dict get $element strans]
        set points [dict get $element points]
        set offsets [list [lrange $points 0 1]]
        if {$kind eq "aref"} {
            lassign $points ox oy cx cy rx ry
            set columns [dict get $element columns]
            set rows [dict get $element rows]
            set offsets {}
            for {set i 0} {$i < $columns} {incr i} {
                for {set j 0} {$j < $rows} {incr j} {
                    lappend offsets [list [expr {$ox + $i * ($cx - $ox) / $columns + $j * ($rx - $ox) / $rows}] \
                        [expr {$oy + $i * ($cy - $oy) / $columns + $j * ($ry - $oy) / $rows}]]
                }
            }
        }
        dict for {key rects} [flatten $cells $child $wanted [expr {$depth + 1}]] {
            foreach offset $offsets {
                lassign $offset dx dy
                foreach rect $rects {
                    dict lappend shapes $key [place_rect $rect $strans $angle $dx $dy]
                }
            }
        }
    }
    set flat($name) $shapes
    return $shapes
}

proc extend_path {points extension} {
    lassign [lrange $points 0 3] x1 y1 x2 y2
    lassign [lrange $points end-3 end] x3 y3 x4 y4
    set first [list [expr {$x1 + $extension * sign($x1 - $x2)}] [expr {$y1 + $extension * sign($y1 - $y2)}]]
    set last [list [expr {$x4 + $extension * sign($x4 - $x3)}] [expr {$y4 + $extension * sign($y4 - $y3)}]]
    return [concat $first [lrange $points 2 end-2] $last]
}

proc tcl::mathfunc::sign {value} {
    return [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
}

# geometry on rectangles {x1 y1 x2 y2}

proc swap {rects} {
    return [lmap rect $rects {lassign $rect x1 y1 x2 y2; list $y1 $x1 $y2 $x2}]
}

# horizontal bands of a union: {y1 y2 {x1 x2 ...}} with the crossing intervals merged
proc bands {rects} {
    set starts [lsort -real -index 1 $rects]
    set levels [lsort -real -unique [concat [lmap r $rects {lindex $r 1}] [lmap r $rects {lindex $r 3}]]]
    set active {}
    set next 0
    set total [llength $starts]
    set result {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set active [lmap rect $active {expr {[lindex $rect 3] > $low ? $rect : [continue]}}]
        while {$next < $total && [lindex $starts $next 1] <= $low} {
            lappend active [lindex $starts $next]
            incr next
        }
        set merged {}
        foreach rect [lsort -real -index 0 $active] {
            lassign $rect x1 - x2
            if {[llength $merged] && $x1 <= [lindex $merged end]} {
                lset merged end [expr {max([lindex $merged end], $x2)}]
            } else {
                lappend merged $x1 $x2
            }
        }
        if {[llength $merged]} {
            lappend result [list $low $high $merged]
        }
    }
    return $result
}

# every interval of the bands moved in by amount (out when negative), back to rectangles
proc band_rects {bands amount} {
    set rects {}
    foreach band $bands {
        lassign $band low high intervals
        foreach {x1 x2} $intervals {
            set x1 [expr {$x1 + $amount}]
            set x2 [expr {$x2 - $amount}]
            if {$x1 < $x2} {
                lappend rects [list $x1 $low $x2 $high]
            }
        }
    }
    return $rects
}

# parts of a union wider than width in both directions: eroded and dilated by half the width
proc wide_part {rects width} {
    set half [expr {$width / 2.0}]
    set rects [band_rects [bands $rects] $half]
    set rects [swap [band_rects [bands [swap $rects]] $half]]
    set rects [swap [band_rects [bands [swap $rects]] -$half]]
    return [band_rects [bands $rects] -$half]
}

# vertical boundary edges of a union from its bands: {x y1 y2 side}, side -1 faces left, +1 right
proc vertical_edges {bands} {
    array set pieces {}
    foreach band $bands {
        lassign $band low high intervals
        foreach {x1 x2} $intervals {
            lappend pieces($x1,-1) $low $high
            lappend pieces($x2,1) $low $high
        }
    }
    set edges {}
    foreach key [array names pieces] {
        lassign [split $key ,] x side
        set start ""
        foreach {low high} [lsort -real -stride 2 -index 0 $pieces($key)] {
            if {$start ne "" && $low <= $end} {
                set end [expr {max($end, $high)}]
                continue
            }
            if {$start ne ""} {
                lappend edges [list $x $start $end $side]
            }
            set start $low
            set end $high
        }
        lappend edges [list $x $start $end $side]
    }
    return [lsort -real -index 0 $edges]
}

# free parts of the span low..high in the gap between x1 and x2, where no band of the union crosses the gap
proc free_spans {bands lows x1 x2 low high} {
    set free [list $low $high]
    set first [expr {max([lsearch -bisect -real $lows $low], 0)}]
    foreach band [lrange $bands $first end] {
        lassign $band band_low band_high intervals
        if {$band_low >= $high} {
            break
        }
        if {$band_high <= $low} {
            continue
        }
        set blocked 0
        foreach {a b} $intervals {
            if {$a < $x2 && $b > $x1} {
                set blocked 1
                break
            }
        }
        if {!$blocked} {
            continue
        }
        set kept {}
        foreach {a b} $free {
            if {$band_low > $a} {
                lappend kept $a [expr {min($b, $band_low)}]
            }
            if {$band_high < $b} {
                lappend kept [expr {max($a, $band_high)}] $b
            }
        }
        set cleaned {}
        foreach {a b} $kept {
            if {$a < $b} {
                lappend cleaned $a $b
            }
        }
        set free $cleaned
    }
    return $free
}

# gaps below space between a wide part and the metal it faces, over a parallel run above run
proc facing_gaps {metal wide space run} {
    set gaps {}
    foreach turn {0 1} {
        set metal_bands [bands $metal]
        set lows [lmap band $metal_bands {lindex $band 0}]
        set metal_edges [vertical_edges $metal_bands]
        set positions [lmap edge $metal_edges {lindex $edge 0}]
        foreach edge [vertical_edges [bands $wide]] {
            lassign $edge x low high side
            set first [lsearch -bisect -real $positions [expr {$x - $space}]]
            for {set i [expr {max($first, 0)}]} {$i < [llength $metal_edges]} {incr i} {
                lassign [lindex $metal_edges $i] other other_low other_high other_side
                if {$other > $x + $space} {
                    break
                }
                set gap [expr {($other - $x) * $side}]
                if {$other_side != -$side || $gap <= 0 || $gap >= $space} {
                    continue
                }
                set span_low [expr {max($low, $other_low)}]
                set span_high [expr {min($high, $other_high)}]
                if {$span_high - $span_low <= $run} {
                    continue
                }
                set x1 [expr {min($x, $other)}]
                set x2 [expr {max($x, $other)}]
                foreach {a b} [free_spans $metal_bands $lows $x1 $x2 $span_low $span_high] {
                    if {$b - $a > $run} {
                        lappend gaps [expr {$turn ? [list $a $x1 $b $x2] : [list $x1 $a $x2 $b]}]
                    }
                }
            }
        }
        set metal [swap $metal]
        set wide [swap $wide]
    }
    return $gaps
}

# rectangles that touch or overlap, counted as one
proc clusters {rects} {
    set rects [lsort -unique $rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set root_a [root parent $i]
                set root_b [root parent $j]
                set parent($root_a) $root_b
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc root {name index} {
    upvar $name parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

# parts of a rectangle outside every cutter
proc subtract {rect cutters} {
    set pieces [list $rect]
    foreach cutter $cutters {
        lassign $cutter cx1 cy1 cx2 cy2
        set kept {}
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
                lappend kept $piece
                continue
            }
            if {$cy1 > $y1} {lappend kept [list $x1 $y1 $x2 $cy1]}
            if {$cy2 < $y2} {lappend kept [list $x1 $cy2 $x2 $y2]}
            set low [expr {max($y1, $cy1)}]
            set high [expr {min($y2, $cy2)}]
            if {$cx1 > $x1} {lappend kept [list $x1 $low $cx1 $high]}
            if {$cx2 < $x2} {lappend kept [list $cx2 $low $x2 $high]}
        }
        set pieces $kept
    }
    return $pieces
}

proc overlapping {rect rects} {
    lassign $rect x1 y1 x2 y2
    return [lmap other $rects {
        lassign $other a b c d
        expr {$a < $x2 && $c > $x1 && $b < $y2 && $d > $y1 ? $other : [continue]}
    }]
}

proc inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

proc distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# whether some part of a rectangle lies farther than limit from every tie; a part whose corners all lie near one tie
# lies near it whole, since the distance to a rectangle is convex
proc has_far_part {rect ties limit resolution} {
    lassign $rect x1 y1 x2 y2
    set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
    set reachable 0
    foreach tie $ties {
        if {[rect_distance $rect $tie] <= $limit} {
            set reachable 1
        }
        set near 1
        foreach {x y} $corners {
            if {[distance $x $y $tie] > $limit} {
                set near 0
                break
            }
        }
        if {$near} {
            return 0
        }
    }
    if {!$reachable || ($x2 - $x1 <= $resolution && $y2 - $y1 <= $resolution)} {
        return 1
    }
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set halves [list [list $x1 $y1 $middle $y2] [list $middle $y1 $x2 $y2]]
    } else {
        set middle [expr {($y1 + $y2) / 2.0}]
        set halves [list [list $x1 $y1 $x2 $middle] [list $x1 $middle $x2 $y2]]
    }
    foreach half $halves {
        set near [lmap tie $ties {expr {[rect_distance $half $tie] <= $limit ? $tie : [continue]}}]
        if {[has_far_part $half $near $limit $resolution]} {
            return 1
        }
    }
    return 0
}

proc rect_distance {rect other} {
    lassign $rect x1 y1 x2 y2
    lassign $other a b c d
    return [expr {hypot(max($a - $x2, 0, $x1 - $c), max($b - $y2, 0, $y1 - $d))}]
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# LU.b: N+ Activ outside NWell within the distance of a substrate tie (P+ Activ outside NWell holding a contact)
proc latchup {shapes limit} {
    set activ [dict get $shapes Activ]
    set psd [dict get $shapes pSD]
    set nwell [dict get $shapes NWell]
    set poly [dict get $shapes GatPoly]
    set contacts [dict get $shapes Cont]
    set ties {}
    set nplus {}
    foreach rect $activ {
        set near_psd [overlapping $rect $psd]
        set near_well [overlapping $rect $nwell]
        lappend nplus {*}[subtract $rect [concat $near_psd $near_well]]
        foreach cutter $near_psd {
            lassign $rect x1 y1 x2 y2
            lassign $cutter a b c d
            set common [list [expr {max($x1, $a)}] [expr {max($y1, $b)}] [expr {min($x2, $c)}] [expr {min($y2, $d)}]]
            foreach piece [subtract $common [concat $near_well [overlapping $common $poly]]] {
                foreach contact [overlapping $piece $contacts] {
                    if {[inside {*}[centre $contact] [list $piece]]} {
                        lappend ties $piece
                        break
                    }
                }
            }
        }
    }
    set far {}
    set resolution [expr {0.005 / $::dbu}]
    foreach rect $nplus {
        set near [lmap tie $ties {expr {[rect_distance $rect $tie] <= $limit ? $tie : [continue]}}]
        if {[has_far_part $rect $near $limit $resolution]} {
            lappend far $rect
        }
    }
    return [clusters $far]
}

proc report {rule found} {
    global violations dbu
    puts "$rule: [llength $found]"
    foreach group [lrange $found 0 9] {
        lassign [lindex $group 0] x1 y1 x2 y2
        puts [format "  at %.3f %.3f" [expr {($x1 + $x2) / 2.0 * $dbu}] [expr {($y1 + $y2) / 2.0 * $dbu}]]
    }
    incr violations [llength $found]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh rules.tcl LAYOUT.gds"
}
set cells [read_gds [lindex $argv 0]]

# the top cells are those that no other cell places
set placed {}
dict for {name elements} $cells {
    foreach element $elements {
        if {[dict exists $element name]} {
            lappend placed [dict get $element name]
        }
    }
}
set tops [lmap name [dict keys $cells] {expr {$name in $placed ? [continue] : $name}}]
if {[llength $tops] != 1} {
    fail "expected one top cell, found [llength $tops]"
}

set wanted [dict values $layers]
set flat_shapes [flatten $cells [lindex $tops 0] $wanted]
set shapes [dict create]
dict for {name key} $layers {
    dict set shapes $name [expr {[dict exists $flat_shapes $key] ? [dict get $flat_shapes $key] : {}}]
}

set violations 0
report LU.b [latchup $shapes [expr {$tie_distance / $dbu}]]
foreach {rule layer width run space} $wide_rules {
    set metal [dict get $shapes $layer]
    set found {}
    if {[llength $metal]} {
        set wide [wide_part $metal [expr {$width / $dbu}]]
        if {[llength $wide]} {
            set found [clusters [facing_gaps $metal $wide [expr {$space / $dbu}] [expr {$run / $dbu}]]]
        }
    }
    report $rule $found
}
puts "violations = $violations"
exit [expr {$violations ? 1 : 0}]
