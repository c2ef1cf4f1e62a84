# layouts for the rule script's tests, written as GDS with `write_case NAME FOLDER`
# shapes are {layer x1 y1 x2 y2} in um; a case may place a child cell: {place CHILD x y angle mirror}

set layer_numbers {
    Activ {1 0}  GatPoly {5 0}  Cont {6 0}  pSD {14 0}  NWell {31 0}
    Metal1 {8 0}  Metal2 {10 0}  Metal5 {67 0}  TopMetal2 {134 0}
}

# a substrate tie: P+ Activ with one contact
proc tie {x y} {
    list [list Activ $x $y [expr {$x + 1}] [expr {$y + 1}]] [list pSD [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]] \
        [list Cont [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]
}

set cases [dict create]

# LU.b: N+ Activ 2 um x 1 um at the origin, a tie to its right
dict set cases lu_near      [list {Activ 0 0 2 1} {*}[tie 15 0]]
dict set cases lu_far       [list {Activ 0 0 2 1} {*}[tie 21.5 0]]
dict set cases lu_far_tie_first [list {*}[tie 21.5 0] {Activ 0 0 2 1}]
dict set cases lu_edge_kept [list {Activ -20 0 -19.9 1} {*}[tie 0 0]]
dict set cases lu_edge_broken [list {Activ -20.1 0 -19.9 1} {*}[tie 0 0]]
dict set cases lu_diagonal  [list {Activ 0 0 1 1} {*}[tie 15 15]]
dict set cases lu_in_well   [list {Activ 0 0 2 1} {NWell -1 -1 3 2} {*}[tie 40 0]]
dict set cases lu_pplus     [list {Activ 0 0 2 1} {pSD -1 -1 3 2} {*}[tie 40 0]]
dict set cases lu_tie_without_contact [list {Activ 0 0 2 1} {Activ 15 0 16 1} {pSD 14.8 -0.2 16.2 1.2}]
dict set cases lu_tie_in_well [list {Activ 0 0 2 1} {*}[tie 15 0] {NWell 14 -1 17 2}]
dict set cases lu_two_far   [list {Activ 0 0 2 1} {Activ 0 40 2 41} {*}[tie 0 20]]

# Metal1: a 0.5 um line and a 0.2 um line, 5 um long side by side
dict set cases m1_space_kept     {{Metal1 0 0 0.5 5} {Metal1 0.72 0 0.92 5}}
dict set cases m1_space_broken   {{Metal1 0 0 0.5 5} {Metal1 0.71 0 0.91 5}}
dict set cases m1_wide_second    {{Metal1 0.71 0 0.91 5} {Metal1 0 0 0.5 5}}
dict set cases m1_wide_right     {{Metal1 0 0 0.2 5} {Metal1 0.41 0 0.91 5}}
dict set cases m1_horizontal     {{Metal1 0 0 5 0.5} {Metal1 0 0.71 5 0.91}}
dict set cases m1_both_wide      {{Metal1 0 0 0.5 5} {Metal1 0.7 0 1.2 5}}
dict set cases m1_not_wide       {{Metal1 0 0 0.3 5} {Metal1 0.5 0 0.8 5}}
dict set cases m1_run_kept       {{Metal1 0 0 0.5 5} {Metal1 0.71 4 0.91 6}}
dict set cases m1_run_broken     {{Metal1 0 0 0.5 5} {Metal1 0.71 3.99 0.91 6}}
dict set cases m1_split_wide     {{Metal1 0 0 0.25 5} {Metal1 0.25 0 0.5 5} {Metal1 0.71 0 0.91 5}}
dict set cases m1_placed         {{Metal1 0 0 0.5 5} {place bar 0.91 5 270 1}}
dict set cases m1_large_kept     {{Metal1 0 0 11 12} {Metal1 11.6 0 11.8 12}}
dict set cases m1_large_broken   {{Metal1 0 0 11 12} {Metal1 11.59 0 11.79 12}}
dict set cases m1_large_short    {{Metal1 0 0 11 12} {Metal1 11.5 2 11.7 12}}

# Metal2 and Metal5: the 0.39 um width in both orders
dict set cases m2_space_broken   {{Metal2 0 0 0.4 5} {Metal2 0.63 0 0.83 5}}
dict set cases m2_space_kept     {{Metal2 0 0 0.4 5} {Metal2 0.64 0 0.84 5}}
dict set cases m2_not_wide       {{Metal2 0 0 0.39 5} {Metal2 0.62 0 0.82 5}}
dict set cases m5_wide_second    {{Metal5 0.63 0 0.83 5} {Metal5 0 0 0.4 5}}

# TopMetal2: 6 um wide and 60 um long beside a 2 um line
dict set cases tm2_space_kept    {{TopMetal2 0 0 6 60} {TopMetal2 11 0 13 60}}
dict set cases tm2_space_broken  {{TopMetal2 0 0 6 60} {TopMetal2 10.9 0 12.9 60}}
dict set cases tm2_wide_second   {{TopMetal2 10.9 0 12.9 60} {TopMetal2 0 0 6 60}}
dict set cases tm2_run_kept      {{TopMetal2 0 0 6 60} {TopMetal2 10.9 10 12.9 60}}
dict set cases tm2_shielded      {{TopMetal2 0 0 6 60} {TopMetal2 8 0 10 60} {TopMetal2 10.9 20 12.9 60}}

# input that the script must refuse
dict set cases slanted           {{polygon Metal1 0 0 1 0 1 1 0 0}}

# the child cell that m1_placed places turned and mirrored: a 0.2 um x 5 um line along x
set children {bar {{Metal1 0 0 5 0.2}}}

proc gds_real {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    return [binary format W [expr {($exponent << 56) | wide(round($value * 2.0**56))}]]
}

proc record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format S $type]$data
}

proc name_record {type name} {
    if {[string length $name] % 2} {
        append name \0
    }
    return [record $type $name]
}

proc nanometres {values} {
    return [lmap value $values {expr {round($value * 1000)}}]
}

proc structure {name shapes} {
    global layer_numbers
    set data [record 0x0502 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][name_record 0x0606 $name]
    foreach shape $shapes {
        if {[lindex $shape 0] eq "place"} {
            lassign $shape - child x y angle mirror
            append data [record 0x0A00 ""] [name_record 0x1206 $child]
            append data [record 0x1A01 [binary format S [expr {$mirror ? 0x8000 : 0}]]] [record 0x1C05 [gds_real $angle]]
            append data [record 0x1003 [binary format I2 [nanometres [list $x $y]]]] [record 0x1100 ""]
            continue
        }
        if {[lindex $shape 0] eq "polygon"} {
            set points [lassign $shape - layer]
        } else {
            lassign $shape layer x1 y1 x2 y2
            set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
        }
        lassign [dict get $layer_numbers $layer] number datatype
        append data [record 0x0800 ""] [record 0x0D02 [binary format S $number]] [record 0x0E02 [binary format S $datatype]]
        append data [record 0x1003 [binary format I* [nanometres $points]]]
        append data [record 0x1100 ""]
    }
    return $data[record 0x0700 ""]
}

proc write_case {name folder} {
    global cases children
    set shapes [dict get $cases $name]
    set data [record 0x0002 [binary format S 600]][record 0x0102 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [name_record 0x0206 cases] [record 0x0305 [gds_real 1e-3][gds_real 1e-9]]
    dict for {child child_shapes} $children {
        if {[lsearch -index 1 $shapes $child] >= 0} {
            append data [structure $child $child_shapes]
        }
    }
    append data [structure $name $shapes] [record 0x0400 ""]
    file mkdir $folder
    set path [file join $folder $name.gds]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name [dict keys $cases] {
        puts [write_case $name [lindex $argv 0]]
    }
}
