# Guard-ring check, run in Magic

namespace eval rings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit sky130A
    variable types [dict create]
}
source [file join $rings::root checks pieces.tcl]
source [file join $rings::root checks mag.tcl]

# print a report line
proc rings::say {text} {
    puts "rings: $text"
}

# stop checking a cell
proc rings::refuse {text} {
    return -code error -errorcode RINGS $text
}

# path as shown in messages, relative to the project when it lies inside it
proc rings::show {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Magic type behind a layer name, or "" for a name Magic does not know
proc rings::type {name} {
    variable types
    if {![dict exists $types $name]} {
        if {[catch {tech layers $name} found] || [llength $found] != 1} {
            set found ""
        }
        dict set types $name $found
    }
    return [dict get $types $name]
}

# sort the transistor and tap types of the loaded technology
proc rings::layer_sets {} {
    variable kit
    variable nmos
    variable pmos
    variable other_fets
    variable tap

    if {[catch {tech name} loaded] || $loaded ne $kit} {
        rings::refuse "Magic has not loaded the $kit technology"
    }
    set nmos [tech layers allnfets]
    set pmos [tech layers allpfets]
    set other_fets {}
    foreach type [tech layers allfets] {
        if {$type ni $nmos && $type ni $pmos} {
            lappend other_fets $type
        }
    }
    foreach kind {p n} {
        set names [list ${kind}subdiff ${kind}subdiffcont mv${kind}subdiff mv${kind}subdiffcont]
        dict set tap $kind [lmap name $names {rings::type $name}]
    }
    if {[llength $nmos] == 0 || [llength $pmos] == 0 || "" in [concat {*}[dict values $tap]]} {
        rings::refuse "the $kit technology in Magic lacks its transistor or tap types"
    }
}

# read a .mag file into a dictionary, with every paint layer known to Magic
proc rings::read_mag {path} {
    set shown [rings::show $path]
    set mag [mag::read $path $shown RINGS]
    dict for {section line} [dict get $mag sections] {
        if {[rings::type $section] eq ""} {
            rings::refuse "$shown line $line: Magic knows no layer $section"
        }
    }
    return $mag
}

# read a cell and every cell below it, and check that each lies in the folder
proc rings::read_tree {folder cell} {
    variable kit
    set pending [list $cell]
    set seen [dict create $cell 1]
    while {[llength $pending]} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set mag [rings::read_mag [file join $folder $name.mag]]
        set shown [rings::show [dict get $mag path]]

        # check the technology and the layout source
        if {[dict get $mag tech] ne $kit} {
            rings::refuse "$shown: technology \"[dict get $mag tech]\" is not $kit"
        }
        foreach key {GDS_FILE GDS_START LEFview} {
            if {[dict exists $mag properties $key]} {
                rings::refuse "$shown: the cell has the property $key, so its layout is read from another file the check cannot see"
            }
        }

        # follow the cell uses into the same folder
        foreach use [dict get $mag uses] {
            lassign $use child place
            if {$place ne "" && [file normalize [file join $folder $place]] ne [file normalize $folder]} {
                rings::refuse "$shown: uses $child from $place, outside [rings::show $folder]"
            }
            if {![file isfile [file join $folder $child.mag]]} {
                rings::refuse "$shown uses $child, but [rings::show [file join $folder $child.mag]] does not exist"
            }
            if {![dict exists $seen $child]} {
                dict set seen $child 1
                lappend pending $child
            }
        }
    }
    return [dict keys $seen]
}

# flatten a cell in Magic and write the result to the scratch folder
proc rings::flatten_cell {folder cell scratch} {
    path search $folder
    load $cell -silent
    if {[cellname list self] ne $cell} {
        rings::refuse "Magic did not load $cell"
    }
    set flat rings_flat_$cell
    if {$flat in [cellname list allcells]} {
        rings::refuse "Magic holds a cell $flat already"
    }
    flatten $flat
    load $flat -silent

    # delete the old copy first, so that a stale one is never read as this run's
    set target [file join $scratch $flat.mag]
    file delete $target
    save [file join $scratch $flat]
    if {![file isfile $target]} {
        rings::refuse "Magic wrote no flattened copy of $cell"
    }
    return $target
}

# rectangles of every section whose type is in a list
proc rings::rects_of {paint types} {
    set rects {}
    dict for {section list} $paint {
        if {[rings::type $section] in $types} {
            lappend rects {*}$list
        }
    }
    return $rects
}

# collect the gate regions of a flattened cell
proc rings::gates {paint shown} {
    variable nmos
    variable pmos
    variable other_fets

    # refuse devices whose ring the check cannot name
    dict for {section rects} $paint {
        if {[rings::type $section] in $other_fets} {
            rings::refuse "$shown: holds $section, a device for which the check knows no ring"
        }
    }

    # join the rectangles of each transistor type into regions
    set layer_of [dict create]
    set rects_of [dict create]
    dict for {section rects} $paint {
        set type [rings::type $section]
        if {$type in $nmos || $type in $pmos} {
            if {![dict exists $layer_of $type]} {
                dict set layer_of $type $section
            }
            dict lappend rects_of $type {*}$rects
        }
    }
    set gates {}
    dict for {type rects} $rects_of {
        set polarity [expr {$type in $nmos ? "NMOS" : "PMOS"}]
        foreach region [pieces::groups $rects] {
            lappend gates [dict create polarity $polarity layer [dict get $layer_of $type] \
                rects $region box [pieces::bounds $region]]
        }
    }
    return [lsort -command rings::by_place $gates]
}

# order gates by their lower left corner
proc rings::by_place {a b} {
    lassign [dict get $a box] ax ay
    lassign [dict get $b box] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    if {$ay != $by} {
        return [expr {$ay < $by ? -1 : 1}]
    }
    return [string compare [dict get $a layer] [dict get $b layer]]
}

# flood the free cells from one cell, corners included
#
# Free cells hold 0 and walls a negative number. The lowest index reached is
# returned, which lies in the leftmost column of the region.
proc rings::flood {grid_name columns rows start label} {
    upvar 1 $grid_name grid
    lset grid $start $label
    set queue [list $start]
    set head 0
    set first $start
    while {$head < [llength $queue]} {
        set index [lindex $queue $head]
        incr head
        if {$index < $first} {
            set first $index
        }
        set i [expr {$index / $rows}]
        set j [expr {$index % $rows}]
        foreach di {-1 -1 -1 0 0 1 1 1} dj {-1 0 1 -1 1 -1 0 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set next [expr {$ni * $rows + $nj}]
            if {[lindex $grid $next] == 0} {
                lset grid $next $label
                lappend queue $next
            }
        }
    }
    return $first
}

# mark one wall piece, edges only, and return its extent in cells
proc rings::wall_piece {grid_name columns rows start mark} {
    upvar 1 $grid_name grid
    lset grid $start $mark
    set queue [list $start]
    set head 0
    set i1 [set i2 [expr {$start / $rows}]]
    set j1 [set j2 [expr {$start % $rows}]]
    while {$head < [llength $queue]} {
        set index [lindex $queue $head]
        incr head
        set i [expr {$index / $rows}]
        set j [expr {$index % $rows}]
        set i1 [expr {min($i1, $i)}]
        set i2 [expr {max($i2, $i)}]
        set j1 [expr {min($j1, $j)}]
        set j2 [expr {max($j2, $j)}]
        foreach di {-1 1 0 0} dj {0 0 -1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set next [expr {$ni * $rows + $nj}]
            if {[lindex $grid $next] == -1} {
                lset grid $next $mark
                lappend queue $next
            }
        }
    }
    return [list $i1 $j1 $i2 $j2]
}

# find the ring around each gate
#
# The tap is drawn on a grid of the distinct rectangle edges, with a free frame
# around it, and the free cells are flooded from the frame. Corners count as open
# in the flood, so two tap pieces that touch at a corner only do not close a ring.
# The result holds one entry per gate: "open" when the flood reaches the gate,
# "abuts" when the gate shares an edge with the tap, or "ringed" with the bounding
# box of the tap piece that bounds the gate's hole.
#
# A gate never abuts tap in a sound layout. Magic lets tap painted over a gate
# replace it, so a gate drawn across a ring in another cell comes out of the
# flattening as pieces on both sides of a closed ring, and the inner piece must
# not pass.
proc rings::enclosures {walls gates} {
    set xs {}
    set ys {}
    foreach rect [concat $walls {*}$gates] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set column 0
    foreach x $xs {
        set at_x($x) $column
        incr column
    }
    set row 0
    foreach y $ys {
        set at_y($y) $row
        incr row
    }
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # draw the walls
    set grid [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        for {set i $at_x($x1)} {$i < $at_x($x2)} {incr i} {
            for {set j $at_y($y1)} {$j < $at_y($y2)} {incr j} {
                lset grid [expr {$i * $rows + $j}] -1
            }
        }
    }

    # flood from the frame
    rings::flood grid $columns $rows 0 1
    set label 1
    set wall_mark -1
    set leftmost [dict create]
    set ring_of_mark [dict create]

    set result {}
    foreach gate $gates {
        set labels [dict create]
        set abuts 0
        foreach rect $gate {
            lassign $rect x1 y1 x2 y2
            for {set i $at_x($x1)} {$i < $at_x($x2)} {incr i} {
                for {set j $at_y($y1)} {$j < $at_y($y2)} {incr j} {
                    set index [expr {$i * $rows + $j}]
                    if {[lindex $grid $index] == 0} {
                        incr label
                        dict set leftmost $label [rings::flood grid $columns $rows $index $label]
                    }
                    dict set labels [lindex $grid $index] 1
                    foreach next [list [expr {$index - $rows}] [expr {$index + $rows}] \
                            [expr {$index - 1}] [expr {$index + 1}]] {
                        if {[lindex $grid $next] < 0} {
                            set abuts 1
                        }
                    }
                }
            }
        }
        set labels [dict keys $labels]
        if {1 in $labels} {
            lappend result {open {}}
            continue
        }
        if {$abuts} {
            lappend result {abuts {}}
            continue
        }
        if {[llength $labels] != 1 || [lindex $labels 0] < 2} {
            rings::refuse "a gate falls in [llength $labels] regions of the tap grid, so its ring cannot be decided"
        }

        # name the tap piece just left of the hole
        set wall [expr {[dict get $leftmost [lindex $labels 0]] - $rows}]
        set mark [lindex $grid $wall]
        if {$mark == -1} {
            incr wall_mark -1
            set mark $wall_mark
            lassign [rings::wall_piece grid $columns $rows $wall $mark] i1 j1 i2 j2
            dict set ring_of_mark $mark [list [lindex $xs $i1] [lindex $ys $j1] \
                [lindex $xs [expr {$i2 + 1}]] [lindex $ys [expr {$j2 + 1}]]]
        }
        if {![dict exists $ring_of_mark $mark]} {
            rings::refuse "a hole in the tap has no tap on its left, so its ring cannot be decided"
        }
        lappend result [list ringed [dict get $ring_of_mark $mark]]
    }
    return $result
}

# um per unit of a .mag file
#
# Magic writes a cell in whole lambda, with no magscale line, whenever its paint
# allows, so the file's scale is taken against Magic's own grid rather than assumed.
proc rings::set_unit {scale} {
    variable unit
    if {$scale eq ""} {
        set scale {1 1}
    }
    lassign $scale file_numerator file_denominator
    if {[catch {tech lambda} grid] || [llength $grid] != 2 ||
            ![string is integer -strict [lindex $grid 0]] || ![string is integer -strict [lindex $grid 1]] ||
            [lindex $grid 0] <= 0 || [lindex $grid 1] <= 0} {
        rings::refuse "Magic gives no lambda for its grid, so no length can be printed"
    }
    lassign $grid grid_numerator grid_denominator
    set internal [cif scale out]
    if {![string is double -strict $internal] || $internal <= 0} {
        rings::refuse "Magic gives no output scale, so no length can be printed"
    }
    set unit [expr {$internal * $file_numerator * $grid_denominator / double($file_denominator * $grid_numerator)}]
}

# box in um
proc rings::um_box {box} {
    variable unit
    return [join [lmap value $box {format %.3f [expr {$value * $unit}]}]]
}

# check one cell and print a line for each gate
proc rings::check_cell {folder cell scratch} {
    variable tap

    # read the hierarchy, then flatten it in Magic
    rings::read_tree $folder $cell
    set flat [rings::read_mag [rings::flatten_cell $folder $cell $scratch]]
    set shown [rings::show [dict get $flat path]]
    if {[llength [dict get $flat uses]]} {
        rings::refuse "$shown: the flattened copy of $cell still uses cells"
    }
    rings::set_unit [dict get $flat scale]

    set paint [dict get $flat paint]
    set gates [rings::gates $paint $shown]
    if {[llength $gates] == 0} {
        rings::say "$cell has no gate"
        return {}
    }

    # test each gate against the tap of its kind
    set found [lrepeat [llength $gates] ""]
    foreach polarity {NMOS PMOS} kind {p n} {
        set indices {}
        set regions {}
        set index 0
        foreach gate $gates {
            if {[dict get $gate polarity] eq $polarity} {
                lappend indices $index
                lappend regions [dict get $gate rects]
            }
            incr index
        }
        if {[llength $regions] == 0} {
            continue
        }
        set walls [rings::rects_of $paint [dict get $tap $kind]]
        foreach index $indices entry [rings::enclosures $walls $regions] {
            lset found $index [list $kind {*}$entry]
        }
    }

    # report each gate
    set results {}
    foreach gate $gates entry $found {
        lassign $entry kind verdict ring
        set place "[rings::um_box [dict get $gate box]] um"
        set text "$cell [dict get $gate polarity] [dict get $gate layer] at $place"
        switch -- $verdict {
            ringed {
                rings::say "$text, $kind-tap ring [rings::um_box $ring] um"
                lappend results [list 1 ""]
                continue
            }
            open {
                rings::say "$text, no $kind-tap ring"
            }
            abuts {
                rings::say "$text, no $kind-tap ring (the gate abuts the tap)"
            }
            default {
                rings::refuse "the gate at $place was not tested"
            }
        }
        lappend results [list 0 "$cell [dict get $gate polarity] at $place"]
    }
    return $results
}

# count with a noun
proc rings::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc rings::main {} {
    variable root

    # read the settings
    set cells {}
    if {[info exists ::env(LIEFLIP_RING_CELLS)]} {
        set cells [regexp -all -inline {\S+} $::env(LIEFLIP_RING_CELLS)]
    }
    if {[llength $cells] == 0} {
        rings::say "error: LIEFLIP_RING_CELLS lists no cell"
        rings::say "FAIL (no cell listed)"
        return 1
    }
    set folder [file join $root build mag]
    if {[info exists ::env(LIEFLIP_RING_PATH)] && [string trim $::env(LIEFLIP_RING_PATH)] ne ""} {
        set folder [file normalize [file join $root $::env(LIEFLIP_RING_PATH)]]
    }
    if {![file isdirectory $folder]} {
        rings::say "error: the layout folder [rings::show $folder] does not exist"
        rings::say "FAIL (no layout folder)"
        return 1
    }
    set scratch [file join $root build rings]
    file mkdir $scratch
    rings::layer_sets

    # check each cell
    set broken {}
    set missing {}
    set gates 0
    set checked {}
    foreach cell $cells {
        if {[catch {
            if {[regexp {[/\\]} $cell] || [string match *.mag $cell] || [string match -* $cell]} {
                rings::refuse "\"$cell\" is not a cell name"
            }
            if {$cell in $checked} {
                rings::refuse "$cell is listed twice"
            }
            lappend checked $cell
            foreach result [rings::check_cell $folder $cell $scratch] {
                lassign $result ringed device
                incr gates
                if {!$ringed} {
                    lappend missing $device
                }
            }
        } problem options]} {
            if {[dict get $options -errorcode] ne "RINGS"} {
                set problem "the check stopped: $problem\n[dict get $options -errorinfo]"
            }
            rings::say "error: $cell: $problem"
            lappend broken $cell
        }
    }

    # give the verdict
    set cell_count [rings::count [llength $cells] cell]
    if {[llength $broken] == 0 && [llength $missing] == 0} {
        rings::say "PASS ([rings::count $gates gate] in $cell_count)"
        return 0
    }
    set reasons {}
    if {[llength $broken]} {
        lappend reasons "[rings::count [llength $broken] cell] could not be checked: [join $broken {, }]"
    }
    if {[llength $missing]} {
        lappend reasons "[llength $missing] of [rings::count $gates gate] without a ring: [join $missing {, }]"
    }
    rings::say "FAIL ([join $reasons {; }])"
    return 1
}

# Magic exits with status 0 after an uncaught error in batch mode, so the whole
# check runs under catch and any failure exits with status 1.
if {[catch {rings::main} status]} {
    rings::say "error: $status"
    rings::say "FAIL (the check could not run)"
    exit 1
}
exit $status
