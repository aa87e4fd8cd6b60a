# Bridge junction parasitics, run in Magic

namespace eval parasitics {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file normalize [info script]]
    variable top mdde_bridge
    variable pins {vp vn vrect_p vrect_n vrect_a}
    variable pmos sky130_fd_pr__pfet_g5v0d10v5
    variable pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable emitter_area 11.56
    variable diode sky130_fd_pr__model__parasitic__diode_ps2dn

    # inner wells: subcircuit, well, the port taken as the base or "left out", and why
    variable wells {
        mdde_p WELL VRECT
        {The main's well sits at VRECT while the main conducts, which is when its p+ drain on X is forward biased.}
        flip_driver BOOT {left out}
        {BOOT is charged to VRECT_A through XCF and rides above it with S, so this junction is at zero or reverse bias once the boot capacitor is charged, and S as its base would forward bias it whenever S is low.}
        flip_driver CG {left out}
        {CG is the higher of VRECT_A and the delayed clock through XGA and XGD, and it carries only the reset cascode's gate, so this junction is at zero or reverse bias.}
    }

    # elements whose layout holds a deep n-well tied to one port: subcircuit, port, cell
    variable junctions {mdde_p X mdde_p}

    # flip switches that are not laid out yet, each with its power_switch call
    variable switches {
        XSA {-type nfet_g5v0d10v5 -width 1000 -finger 25 -length 0.5 -current 5}
        XSB {-type nfet_g5v0d10v5 -width 1000 -finger 25 -length 0.5 -current 5}
    }
    variable switch_wells [dict create]
}
source [file join $parasitics::root lib lieflip.tcl]
source [file join $parasitics::root checks mag.tcl]
source [file join $parasitics::root scripts stress_scan.tcl]

# print a progress line
proc parasitics::say {text} {
    puts "parasitics: $text"
}

# path as written in the include, relative to the project when it lies inside it
proc parasitics::show {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# a figure with up to four decimals and no trailing zeros
proc parasitics::number {value} {
    set text [format %.4f $value]
    regsub {\.?0+$} $text "" text
    return $text
}

# a figure rounded to some significant digits, without an exponent
proc parasitics::significant {value digits} {
    if {$value <= 0} {
        error "parasitics: $value is not a positive figure"
    }
    set exponent [expr {int(floor(log10($value))) - $digits + 1}]
    set rounded [expr {round($value / pow(10, $exponent)) * pow(10, $exponent)}]
    if {$rounded >= pow(10, $exponent + $digits)} {
        incr exponent
    }
    return [format %.*f [expr {max(0, -$exponent)}] $rounded]
}

# positive number of an instance parameter, or the default when the card has none
#
# An empty default makes the parameter required.
proc parasitics::parameter {element key default} {
    set parameters [dict get $element parameters]
    set where "[string toupper [dict get $element name]] of [dict get $element where]"
    if {![dict exists $parameters $key]} {
        if {$default eq ""} {
            error "parasitics: $where has no $key"
        }
        return $default
    }
    set value [dict get $parameters $key]
    if {![string is double -strict $value] || !($value > 0)} {
        error "parasitics: $key=$value of $where is not a positive number"
    }
    return $value
}

# flatten a subcircuit of a netlist
#
# Returns the diffusions of every PMOS, each with its element, device, side,
# nets, the card and the subcircuit it sits in, and every subcircuit instance
# with its nets and copies.
proc parasitics::flatten {netlist top} {
    if {![dict exists $netlist subckts $top]} {
        error "parasitics: the netlist defines no subcircuit $top"
    }
    set ports [dict create]
    foreach port [dict get $netlist subckts $top ports] {
        dict set ports $port $port
    }
    set found [dict create diffusions {} instances {}]
    parasitics::walk $netlist $top "" $ports 1 [list $top] found
    return $found
}

# descend one level of the hierarchy, multiplying m down
proc parasitics::walk {netlist subckt prefix ports copies path found_name} {
    variable pmos
    upvar 1 $found_name found
    set globals [dict get $netlist globals]

    foreach element [dict get $netlist subckts $subckt elements] {
        set name $prefix[dict get $element name]
        set target [dict get $element target]
        set nets [lmap net [dict get $element nodes] {
            stress::flat_net $net $prefix $ports $globals
        }]
        set where [dict get $element where]
        set count [expr {$copies * [parasitics::parameter $element m 1]}]

        # take both diffusions of a PMOS
        if {$target eq $pmos} {
            if {[llength $nets] != 4} {
                error "parasitics: [string toupper $name] of $where has [llength $nets] nodes, not the four of a MOSFET"
            }
            set well [lindex [dict get $element nodes] 3]
            foreach side {drain source} index {0 2} key {ad as} {
                dict lappend found diffusions [dict create element [lindex [split $name .] 0] \
                    device $name side $side key $key net [lindex $nets $index] \
                    base [lindex $nets 3] well $well subckt $subckt prefix $prefix \
                    ports $ports card $element count $count]
            }
            continue
        }
        if {[regexp {pfet} $target]} {
            error "parasitics: [string toupper $name] of $where is a $target, whose junctions the generator does not size"
        }
        if {[dict get $element kind] eq "mosfet"} {
            continue
        }

        # expand a subcircuit of the netlist, and pass over the kit's devices
        if {![dict exists $netlist subckts $target]} {
            if {[string match sky130_fd_pr__* $target]} {
                continue
            }
            error "parasitics: [string toupper $name] of $where calls $target, which no file of the netlist defines"
        }
        if {$target in $path} {
            error "parasitics: [string toupper $name] of $where calls $target inside itself"
        }
        set formal [dict get $netlist subckts $target ports]
        if {[llength $formal] != [llength $nets]} {
            error "parasitics: [string toupper $name] of $where gives [llength $nets] nodes to $target, which has [llength $formal] ports"
        }
        set inner [dict create]
        foreach port $formal net $nets {
            dict set inner $port $net
        }
        dict lappend found instances [dict create name $name target $target ports $inner \
            count $count where $where]
        parasitics::walk $netlist $target $name. $inner $count [linsert $path end $target] found
    }
}

# sort the PMOS diffusions into PNP groups
#
# A diffusion is kept when its net is a pin, with its base on a pin or on the
# port that the table of wells gives for an inner well, and dropped when that
# base is its own net. Returns the groups, each an element, emitter, base, area
# and its diffusions, the wells that the table resolved and the diffusions left out.
proc parasitics::pnps {netlist top {wells ""}} {
    variable pins
    if {$wells eq ""} {
        set wells $parasitics::wells
    }
    set table [dict create]
    foreach {subckt well target reason} $wells {
        dict set table [list [string tolower $subckt] [string tolower $well]] [list $target $reason]
    }
    set globals [dict get $netlist globals]

    set groups [dict create]
    set resolved [dict create]
    set left_out {}
    foreach diffusion [dict get [parasitics::flatten $netlist $top] diffusions] {
        dict with diffusion {}
        set shown "[string toupper $device] $side on $net"
        if {$net ni $pins} {
            continue
        }

        # look up a well that no pin reaches
        if {$base ni $pins} {
            if {$base in [dict get $netlist subckts $top ports]} {
                error "parasitics: $shown has its base on the pin [string toupper $base], where the include places no PNP"
            }
            set lookup [list $subckt $well]
            if {![dict exists $table $lookup]} {
                error "parasitics: $shown ([dict get $card where]) sits in the well [string toupper $well] of $subckt, which no pin reaches and the table of wells does not map"
            }
            lassign [dict get $table $lookup] target reason
            dict set resolved $lookup [list $target $reason]
            if {$target eq "left out"} {
                lappend left_out [dict create subckt $subckt well $well device $device side $side \
                    net $net area [expr {$count * [parasitics::parameter $card $key ""]}]]
                continue
            }
            set base [stress::flat_net [string tolower $target] $prefix $ports $globals]
            if {$base ni $pins} {
                error "parasitics: the table of wells takes [string toupper $target] for the well [string toupper $well] of $subckt, but for $shown that is [string toupper $base], not a pin"
            }
        }
        if {$base eq $net} {
            continue
        }

        # add the diffusion to its group
        set area [expr {$count * [parasitics::parameter $card $key ""]}]
        set group [list $element $net $base]
        set entry [dict create area 0.0 diffusions {}]
        if {[dict exists $groups $group]} {
            set entry [dict get $groups $group]
        }
        dict set entry area [expr {[dict get $entry area] + $area}]
        dict lappend entry diffusions [list $device $side $area $count [dict get $card parameters $key]]
        dict set groups $group $entry
    }

    set result {}
    dict for {group entry} $groups {
        lassign $group element emitter base
        lappend result [dict create element $element emitter $emitter base $base \
            area [dict get $entry area] diffusions [dict get $entry diffusions]]
    }
    return [dict create groups $result wells $resolved left_out $left_out]
}

# the one deep n-well rectangle of a built cell and the cells it uses
#
# Returns the file that holds it, its size in um, its area in um2 and its
# perimeter in um.
proc parasitics::drawn_dnwell {folder cell} {
    set found {}
    parasitics::collect_dnwell $folder $cell {} found
    if {[llength $found] != 1} {
        set files [lsort -unique [lmap entry $found {lindex $entry 0}]]
        error "parasitics: [parasitics::show [file join $folder $cell.mag]] holds [llength $found] placed deep n-wells ([join $files {, }]), not the one of its cold-start junction"
    }
    lassign [lindex $found 0] shown rect unit
    lassign $rect x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    return [dict create file $shown width $width height $height \
        area [expr {$width * $height}] perimeter [expr {2.0 * ($width + $height)}]]
}

# gather the deep n-well of a cell and of every cell it places, once per placement
proc parasitics::collect_dnwell {folder cell path found_name} {
    upvar 1 $found_name found
    set file [file join $folder $cell.mag]
    set shown [parasitics::show $file]
    if {$cell in $path} {
        error "parasitics: $shown places itself"
    }
    set mag [mag::read $file $shown PARASITICS]
    if {[dict get $mag tech] ne "sky130A"} {
        error "parasitics: $shown is drawn in \"[dict get $mag tech]\", not sky130A"
    }

    # refuse an array, whose copies the reader does not count
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^array } $text]} {
        error "parasitics: $shown places an array of cells, which the generator does not count"
    }

    # take the cell's own deep n-well
    set paint [dict get $mag paint]
    if {[dict exists $paint dnwell]} {
        set rects [dict get $paint dnwell]
        if {[llength $rects] != 1} {
            error "parasitics: $shown holds [llength $rects] deep n-well rectangles, not one"
        }
        if {[dict get $mag scale] eq ""} {
            error "parasitics: $shown has no magscale line, so its units are unknown"
        }
        lappend found [list $shown [lindex $rects 0] [dict get $mag unit]]
    }

    # descend into every placed cell
    foreach use [dict get $mag uses] {
        lassign $use child place
        if {$place ne "" && [file normalize [file join $folder $place]] ne [file normalize $folder]} {
            error "parasitics: $shown places $child from $place, outside [parasitics::show $folder]"
        }
        parasitics::collect_dnwell $folder $child [linsert $path end $cell] found
    }
}

# estimated deep n-well of a flip switch that is not laid out yet
#
# The switch is drawn by its power_switch call and ringed as the cold-start
# junction is. Returns the drawn box and the deep n-well rectangle in um.
proc parasitics::switch_well {call} {
    variable switch_wells
    if {![dict exists $switch_wells $call]} {
        lassign [lieflip::power_switch {*}$call] cell
        set box [lieflip::cell_bbox $cell]
        dict set switch_wells $call [dict create box $box \
            dnwell [dict get [lieflip::isolation_boxes $box] dnwell]]
    }
    return [dict get $switch_wells $call]
}

# width, height, area and perimeter of a rectangle in um
proc parasitics::rect_figures {rect} {
    lassign $rect x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    return [dict create width $width height $height area [expr {$width * $height}] \
        perimeter [expr {2.0 * ($width + $height)}]]
}

# the deep n-well diodes of the bridge
#
# Returns one entry per well: its name, net, kind, source, size, area and perimeter.
proc parasitics::dnwells {netlist top folder} {
    variable junctions
    variable switches
    set wells {}

    # read the cold-start junction of every element that has one
    set flat [parasitics::flatten $netlist $top]
    foreach {subckt port cell} $junctions {
        set subckt [string tolower $subckt]
        set port [string tolower $port]
        set instances [lmap instance [dict get $flat instances] {
            expr {[dict get $instance target] eq $subckt ? $instance : [continue]}
        }]
        if {![llength $instances]} {
            error "parasitics: $top places no $subckt"
        }
        set drawn [parasitics::drawn_dnwell $folder $cell]
        parasitics::say "read the deep n-well of $cell from [dict get $drawn file]"
        foreach instance $instances {
            set net [dict get $instance ports $port]
            set name [string toupper [dict get $instance name]]
            if {$net ni {vp vn}} {
                error "parasitics: the deep n-well of $name is on [string toupper $net], not VP or VN"
            }
            set count [dict get $instance count]
            lappend wells [dict create name $name net $net kind junction source [dict get $drawn file] \
                width [dict get $drawn width] height [dict get $drawn height] \
                area [expr {$count * [dict get $drawn area]}] \
                perimeter [expr {$count * [dict get $drawn perimeter]}]]
        }
    }

    # estimate the flip switches, held to the schematic's sizes
    set elements [dict get $netlist subckts $top elements]
    foreach {name call} $switches {
        set index [lsearch -exact [lmap element $elements {dict get $element name}] [string tolower $name]]
        if {$index < 0} {
            error "parasitics: $top has no switch $name"
        }
        set element [lindex $elements $index]
        set where "$name of [dict get $element where]"
        set options [dict create {*}$call]
        set finger [parasitics::parameter $element w ""]
        set length [parasitics::parameter $element l ""]
        set width [expr {$finger * [parasitics::parameter $element m 1]}]
        foreach {what value option} [list width $width -width finger $finger -finger length $length -length] {
            if {abs($value - [dict get $options $option]) > 1e-9} {
                error "parasitics: $where has a $what of [parasitics::number $value] um, where its estimate draws [dict get $options $option] um"
            }
        }
        set net [lindex [dict get $element nodes] 3]
        if {$net ni {vp vn}} {
            error "parasitics: $where has its body on [string toupper $net], not VP or VN"
        }
        set estimate [parasitics::switch_well $call]
        set box [parasitics::rect_figures [dict get $estimate box]]
        parasitics::say "estimated the deep n-well of $name from a switch of [parasitics::number [dict get $box width]] x [parasitics::number [dict get $box height]] um"
        lappend wells [dict merge [parasitics::rect_figures [dict get $estimate dnwell]] \
            [dict create name $name net $net kind switch source $call \
            box_width [dict get $box width] box_height [dict get $box height]]]
    }
    return $wells
}

# short name of an instance for the devices of the include
proc parasitics::short_name {name} {
    regsub {^x} [string tolower $name] "" name
    return [string map {. _} $name]
}

# comment lines of a text, wrapped at 88 columns
proc parasitics::comment {text} {
    set lines {}
    set line "*"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 88 && $line ne "*"} {
            lappend lines $line
            set line "*"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

# the text of the include
proc parasitics::include {netlist pnps wells layouts} {
    variable pnp
    variable emitter_area
    variable diode
    set files [lmap file [dict get $netlist files] {parasitics::show $file}]
    set lines [list "* Generated by scripts/bridge_parasitics.tcl from [lindex $files 0], [join $layouts {, }] and lib/*.tcl. Do not edit."]
    lappend lines {*}[parasitics::comment "Netlist files read: [join $files {, }]. Each layout\
        is read with the cells it places."] "*" \
        "* Junction devices that extraction leaves out of the MDDE bridge" ""

    # write the PNPs
    lappend lines "* vertical PNP of every p+ diffusion on VP, VN or VRECT" "*"
    lappend lines {*}[parasitics::comment "Each PNP takes the written ad or as, times m, of one\
        element's p+ diffusions on one emitter net over one base, in units of the kit's\
        $emitter_area um2 device. The m is fractional on purpose, and ngspice scales this\
        subcircuit's currents linearly with it."]
    dict for {key entry} [dict get $pnps wells] {
        lassign $key subckt well
        lassign $entry target reason
        if {$target eq "left out"} {
            set text "The well [string toupper $well] of $subckt is left out with its diffusions."
        } else {
            set text "The well [string toupper $well] of $subckt is taken as its [string toupper $target] port."
        }
        lappend lines "*" {*}[parasitics::comment "$text $reason"]
    }
    foreach group [dict get $pnps groups] {
        dict with group {}
        set parts [lmap part $diffusions {
            lassign $part device side share count written
            set text "[string toupper $device] $side [parasitics::number $share] um2"
            if {$count != 1} {
                append text " ([parasitics::number $count] x $written)"
            }
            set text
        }]
        set m [parasitics::significant [expr {$area / $emitter_area}] 4]
        lappend lines "" {*}[parasitics::comment [join $parts {, }]] \
            "Xq_[parasitics::short_name $element]_${emitter}_$base 0 $base $emitter $pnp m=$m"
    }
    if {[llength [dict get $pnps left_out]]} {
        lappend lines "" "* left out"
    }
    foreach entry [dict get $pnps left_out] {
        dict with entry {}
        lappend lines "* [string toupper $device] $side on $net, [parasitics::number $area] um2, in [string toupper $well] of $subckt"
    }

    # write the deep n-well diodes
    lappend lines "" "* deep n-wells on VP and VN" "*"
    lappend lines {*}[parasitics::comment "Each diode hangs on 1 ohm, about the spreading\
        resistance of its well. The kit's diode model has a series resistance of 900e-12 ohm.\
        Wired to the terminal directly it returned tens of uA of rounding current with its\
        cathode near VRECT, and on a 0 V source that rounding noise in the branch current\
        failed the convergence test and stopped runs with 'timestep too small'."] "*"
    lappend lines {*}[parasitics::comment "The wells of the flip switches are estimates until\
        the flip network is laid out. Each is the box that lieflip::power_switch draws for\
        the switch, grown by the rings and the deep n-well inset of lieflip::cold_junction."]
    foreach well $wells {
        dict with well {}
        set size "[parasitics::number $width] x [parasitics::number $height] um"
        if {$kind eq "junction"} {
            set text "cold-start junction of $name, $size drawn in $source"
        } else {
            set text "flip switch $name, $size estimated around a switch of\
                [parasitics::number $box_width] x [parasitics::number $box_height] um"
        }
        set node dnw_[parasitics::short_name $name]
        lappend lines "" {*}[parasitics::comment $text] "R$node $net $node 1" \
            "X$node 0 $node $diode area=[parasitics::number $area] perim=[parasitics::number $perimeter]"
    }
    return "[join $lines \n]\n"
}

# generate the include into a file
proc parasitics::generate {target} {
    variable root
    variable top

    # read and flatten the schematic
    set schematic [file join $root cells $top.spice]
    parasitics::say "reading [parasitics::show $schematic]"
    set netlist [stress::read_netlist $schematic]
    dict for {name pairs} [dict get $netlist conflicts] {
        error "parasitics: subcircuit $name is defined twice, differently"
    }
    set pnps [parasitics::pnps $netlist $top]
    parasitics::say "found [llength [dict get $pnps groups]] PNP groups, [llength [dict get $pnps left_out]] diffusions left out"

    # size the deep n-wells
    set folder [file join $root build mag]
    set wells [parasitics::dnwells $netlist $top $folder]
    set layouts [lmap {subckt port cell} $parasitics::junctions {
        parasitics::show [file join $folder $cell.mag]
    }]

    # write the include whole, so that a failed run leaves the old one
    set text [parasitics::include $netlist $pnps $wells $layouts]
    set partial $target.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $target
    parasitics::say "wrote [parasitics::show $target] with [llength $wells] deep n-well diodes"
}

proc parasitics::main {} {
    variable root
    if {![info exists ::env(LIEFLIP_PARASITICS)] || [string trim $::env(LIEFLIP_PARASITICS)] eq ""} {
        error "LIEFLIP_PARASITICS names no output file"
    }
    drc off
    parasitics::generate [file normalize [file join $root $::env(LIEFLIP_PARASITICS)]]
}

# run only when Magic was started on this script
#
# Magic exits with status 0 after an uncaught error in batch mode, so the run is
# caught and a failure exits with status 1.
if {$parasitics::script in [lmap word $::argv {file normalize $word}]} {
    if {[catch {parasitics::main} message]} {
        puts stderr "parasitics: FAIL: $message"
        exit 1
    }
    exit 0
}
