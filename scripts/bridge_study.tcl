# Bridge operate study runs

source [file join [file dirname [file normalize [info script]]] mdde_study.tcl]

namespace eval bridge {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck operate.sp
    variable includes {transducer.inc bridge_parasitics.inc}

    # folder holding the cells and benches that the runs take
    variable inputs $root

    # flip switch widths of the sweep, in um, with the boot capacitor's m
    variable finger 25
    variable boots {500 10 1000 20 2000 40}

    # corners of each group of runs
    variable width_corners {tt_27 ss_125}
    variable step_corners {tt_27 ss_m40 ss_125 ff_125}
    variable trace_corners {tt_27 ss_m40}
    variable stress_corners {tt_27 ss_m40}

    # transducer currents and loads of the step comparison, the rows' points
    # and the point where the latch rested at its saddle
    variable step_points {{600u 10k} {600u 20k} {600u 200k} {500u 200k}}

    # settings of each group of step runs, the fine ones at a tenth of the
    # bench's step
    variable step_groups {
        step {}
        step_fine {max_step=0.1u}
        step_trap {gear=0}
        step_trap_fine {gear=0 max_step=0.1u}
        step_trap_1u {gear=0 trtol=7}
        step_gear_7 {trtol=7}
        step_former {gear=0 trtol=7 max_step=5u}
    }

    # each compared group and the fine group that it is held to
    variable step_pairs {
        step step_fine step_gear_7 step_fine step_trap step_trap_fine step_trap_1u step_trap_fine
        step_former step_trap_fine
    }

    # largest difference from the fine run of each figure, in its own unit
    variable step_tolerances {
        sense_supply_cycle_0 1 sense_supply_cycle_1 1 mdde_drop_mv 1
        vf1_v 0.02 vf2_v 0.02 vrect_v 0.01 reverse_charge_pct 0.02
    }

    # loads of the stress scan
    variable stress_loads {20k 200k}

    # inductor current above which a flip switch counts as conducting, in A
    variable conducting 1e-3

    # junction sizes of each width, filled from Magic on first use
    variable junctions [dict create]
}

# every run: name, deck, corner, parameters, whether the parasitics stay in
# (always), and the switch width whose cell copies it takes (none for the cells
# as they are)
proc bridge::runs {} {
    variable deck
    variable boots
    variable width_corners
    variable step_corners
    variable step_points
    variable step_groups
    variable trace_corners
    variable stress_corners
    variable stress_loads
    set runs {}

    # sweep the flip switch width
    foreach corner $width_corners {
        foreach width [dict keys $boots] {
            lappend runs [list width_${width}_$corner $deck $corner {rl=20k} 1 $width]
        }
    }

    # start the drivers from 1.3 V of VRECT_A, with the clock and with it held low
    #
    # These runs take the trapezoidal rule with trtol at 7. With trtol at 1 the
    # run with the clock, and with the gear method the run without it, stopped
    # with 'timestep too small' on the deep n-well diode of switch B, with gmin
    # at 1e-12 and at 1e-10.
    lappend runs [list low_supply_ss_m40 $deck ss_m40 \
        {rl=10k vinit=1.3 cycles=3 save=1 gear=0 trtol=7} 1 {}]
    lappend runs [list low_supply_no_clock_ss_m40 $deck ss_m40 \
        {rl=10k vinit=1.3 cycles=3 save=1 vclock=0 gear=0 trtol=7} 1 {}]

    # compare the bench's step, and the settings that it was chosen over, with
    # runs at a tenth of the step
    foreach corner $step_corners {
        foreach point $step_points {
            lassign $point current load
            set tag ${current}_${load}_$corner
            set parameters [list ip=$current rl=$load]
            foreach {group settings} $step_groups {
                lappend runs [list ${group}_$tag $deck $corner [concat $parameters $settings] 1 {}]
            }
        }
    }

    # keep the waveforms for the stress scan
    foreach corner $stress_corners {
        foreach load $stress_loads {
            lappend runs [list stress_${load}_$corner $deck $corner [list rl=$load save=1] 1 {}]
        }
    }

    # keep the waveforms for the flip switch figures
    foreach corner $trace_corners {
        lappend runs [list trace_$corner $deck $corner {rl=20k save=1} 1 {}]
    }
    return $runs
}

# junction sizes per finger of a flip switch of the given width
#
# lieflip::switch_junctions needs Magic's Tcl, so one Magic batch run works out
# every width of the sweep and its printed numbers are kept.
proc bridge::junctions {width} {
    variable root
    variable finger
    variable boots
    variable junctions
    if {[dict exists $junctions $width]} {
        return [dict get $junctions $width]
    }

    # write the Magic script
    set folder [file join $root build bridge_study]
    file mkdir $folder
    set script [file join $folder junctions.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $root lib lieflip.tcl]]
    foreach size [lsort -unique -integer [concat [dict keys $boots] $width]] {
        puts $channel [format {puts "junctions %s [lieflip::switch_junctions -type nfet_g5v0d10v5 -width %s -finger %s -length 0.5 -current 5]"} \
            $size $size $finger]
    }
    puts $channel "quit -noprompt"
    close $channel

    # run it and read the sizes
    study::say "working out the switch junctions in Magic"
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script << "" 2>@1} output]} {
        error "bridge: Magic would not work out the switch junctions: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^junctions (\d+) (.*)$} $line -> size sizes]} {
            dict set junctions $size $sizes
        }
    }
    if {![dict exists $junctions $width]} {
        error "bridge: Magic printed no junctions for $width um: [join [lrange [split $output \n] end-5 end] \n]"
    }
    return [dict get $junctions $width]
}

# replace the values of some parameters on the one instance line of a name
#
# The line must exist exactly once and carry every parameter already, so a
# renamed instance or a changed cell stops the run instead of leaving the
# original sizes in the copy.
proc bridge::set_values {lines instance values file} {
    set indices [lsearch -all -regexp $lines "(?i)^$instance\\s"]
    if {[llength $indices] != 1} {
        error "bridge: $file has [llength $indices] $instance lines, not one"
    }
    set index [lindex $indices 0]
    set line [lindex $lines $index]
    dict for {key value} $values {
        if {[regsub -nocase -all "(\\s$key=)\\S+" $line "\\1$value" line] != 1} {
            error "bridge: the $instance line of $file does not set $key exactly once"
        }
    }
    return [lreplace $lines $index $index $line]
}

# read a file as lines
proc bridge::read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# write lines to a file
proc bridge::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# write copies of the bridge and its flip driver for one switch width
#
# The copies go into the folder, with their other includes pointing at the
# source cells, and both flip switches take the finger count and junction sizes
# while the boot capacitor takes the given m.
proc bridge::write_cells {source folder width sizes boot} {
    variable finger
    set fingers [expr {int(round($width / double($finger)))}]
    if {abs($fingers * $finger - $width) > 1e-6} {
        error "bridge: $width um is not a whole number of $finger um fingers"
    }
    if {[dict get $sizes fingers] != $fingers} {
        error "bridge: the junction sizes are for [dict get $sizes fingers] fingers, not $fingers"
    }
    set bridge [file join $source mdde_bridge.spice]
    set driver [file join $source flip_driver.spice]

    # size the flip switches
    set lines [bridge::read_lines $bridge]
    foreach instance {XSA XSB} {
        set line [lindex $lines [lsearch -regexp $lines "(?i)^$instance\\s"]]
        if {[regexp -nocase {\sW=(\S+)} $line -> drawn] && $drawn != $finger} {
            error "bridge: the $instance line of $bridge has W=$drawn, not the $finger um finger"
        }
        set lines [bridge::set_values $lines $instance \
            [dict create m $fingers ad [dict get $sizes ad] as [dict get $sizes as] \
                pd [dict get $sizes pd] ps [dict get $sizes ps]] $bridge]
    }

    # point the includes at the source cells and the driver copy
    set lines [lmap line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            if {[file tail $name] eq "flip_driver.spice"} {
                set line ".include [file join $folder flip_driver.spice]"
            } else {
                set line ".include [file normalize [file join $source $name]]"
            }
        }
        set line
    }]
    bridge::write_lines [file join $folder mdde_bridge.spice] $lines

    # size the boot capacitor
    set lines [bridge::set_values [bridge::read_lines $driver] XCB [dict create m $boot] $driver]
    bridge::write_lines [file join $folder flip_driver.spice] $lines
}

# copy the cells and benches that the runs take, with their checksums
#
# Take the copy once, at the start, because the cells and benches can change
# while the study runs, and every run must take the same ones.
proc bridge::snapshot {} {
    variable root
    variable deck
    variable includes
    variable inputs
    set folder [file join $root build bridge_study inputs]
    file delete -force $folder
    set manifest {}
    foreach {part pattern} [list cells *.spice benches [concat $deck $includes]] {
        file mkdir [file join $folder $part]
        foreach path [lsort [glob -directory [file join $root $part] {*}$pattern]] {
            set target [file join $folder $part [file tail $path]]
            file copy $path $target
            set modified [clock format [file mtime $path] -format {%Y-%m-%d %H:%M:%S} -gmt 1]
            lappend manifest "[lindex [exec sha256sum $target] 0]  $modified UTC  $part/[file tail $path]"
        }
    }
    bridge::write_lines [file join $folder manifest.txt] $manifest
    set inputs $folder
    study::say "took the cells and benches into [file join build bridge_study inputs]"
    return $manifest
}

# write the deck of one run into its own folder
proc bridge::prepare {run} {
    variable root
    variable inputs
    variable includes
    variable boots
    lassign $run name deck corner parameters parasitics width retry
    set folder [file join $root build bridge_study $name]
    file delete -force $folder
    file mkdir $folder

    # run ngspice in the compatibility mode that sign-off sets for the kit
    bridge::write_lines [file join $folder .spiceinit] {{set ngbehavior=hsa}}

    # copy the includes
    foreach include $includes {
        file copy [file join $inputs benches $include] [file join $folder $include]
    }

    # take copies of the bridge and driver for another switch width
    set cells [file join $inputs cells]
    set paths [list ../cells/ $cells/]
    if {$width ne ""} {
        if {![dict exists $boots $width]} {
            error "bridge: no boot capacitor for $width um"
        }
        bridge::write_cells $cells $folder $width [bridge::junctions $width] [dict get $boots $width]
        set paths [list ../cells/mdde_bridge.spice [file join $folder mdde_bridge.spice] \
            ../cells/flip_driver.spice [file join $folder flip_driver.spice] ../cells/ $cells/]
    }

    # point the deck at the cells and append the corner after it
    set lines [split [string map $paths [join [bridge::read_lines [file join $inputs benches $deck]] \n]] \n]
    set lines [study::finish_deck $lines $deck $corner $parameters $retry]
    bridge::write_lines [file join $folder deck.sp] $lines
    return $folder
}

# value of a deck parameter in one run, from its own parameters or the bench's
proc bridge::parameter {run name} {
    variable inputs
    variable deck
    variable includes
    foreach parameter [lreverse [lindex $run 3]] {
        if {[regexp "^$name=(\\S+)\$" $parameter -> value]} {
            return [study::value $value]
        }
    }
    foreach file [concat $deck $includes] {
        foreach line [bridge::read_lines [file join $inputs benches $file]] {
            if {[regexp -nocase {^\.param\s} $line]
                && [regexp -nocase "\\s$name=(\\S+)" $line -> value]} {
                return [study::value $value]
            }
        }
    }
    error "bridge: no value of $name for [lindex $run 0]"
}

# read vectors of an ngspice binary raw file
#
# Returns a dict of each named vector as a list. A missing file, a garbled
# header, a short data block or a missing vector is an error, never a zero.
proc bridge::read_raw {path names} {
    if {![file exists $path]} {
        error "bridge: no raw file $path"
    }
    set channel [open $path rb]
    set count ""
    set points ""
    set flags ""
    set variables [dict create]
    set binary 0
    try {
        while {[gets $channel line] >= 0} {
            if {$line eq "Binary:"} {
                set binary 1
                break
            }
            regexp {^No\. Variables:\s*(.*)$} $line -> count
            regexp {^No\. Points:\s*(.*)$} $line -> points
            regexp {^Flags:\s*(.*)$} $line -> flags
            if {[regexp {^\t(\d+)\t(\S+)\t} $line -> index name]} {
                dict set variables $name $index
            }
        }
        set data [read $channel]
    } finally {
        close $channel
    }

    # check the header against the data
    if {!$binary} {
        error "bridge: $path has no binary data"
    }
    if {![string is integer -strict $count] || ![string is integer -strict $points]
        || $count < 1 || $points < 1} {
        error "bridge: $path has a garbled header (variables \"$count\", points \"$points\")"
    }
    if {"real" ni $flags} {
        error "bridge: $path holds \"$flags\" data, not real"
    }
    if {[dict size $variables] != $count} {
        error "bridge: $path lists [dict size $variables] variables, not $count"
    }
    set expected [expr {$count * $points * 8}]
    if {[string length $data] != $expected} {
        error "bridge: $path holds [string length $data] bytes of data, not the $expected of $count variables at $points points"
    }

    # pick the vectors out of the point records
    set waves [dict create]
    foreach name $names {
        if {![dict exists $variables $name]} {
            error "bridge: $path has no vector $name"
        }
        set column [dict get $variables $name]
        set values {}
        for {set point 0} {$point < $points} {incr point} {
            binary scan $data @[expr {($point * $count + $column) * 8}]q value
            lappend values $value
        }
        dict set waves $name $values
    }
    return $waves
}

# lowest gate-source voltage of each flip switch while it conducts, and the
# highest inductor pins, over the cycle from..to
#
# Switch A flips in the first half of the cycle, from the CLK_A edge, and
# switch B in the second, from the CLK_B edge.
proc bridge::flip_figures {waves from to} {
    variable conducting
    set names {time v(xbridge.ga) v(xbridge.gb) v(vp) v(vn) v(lx) v(ly) i(l.xinductor.lflip)}
    foreach name $names {
        if {![dict exists $waves $name]} {
            error "bridge: no vector $name"
        }
    }
    lassign [lmap name $names {dict get $waves $name}] times gate_a gate_b vp vn lx ly current
    if {[lindex $times end] < $to - 1e-9} {
        error "bridge: the waves end at [lindex $times end] s, before the cycle ends at $to s"
    }

    # scan the cycle
    set middle [expr {($from + $to) / 2.0}]
    set low_a ""
    set low_b ""
    set points_a 0
    set points_b 0
    set lx_high ""
    set ly_high ""
    foreach time $times a $gate_a b $gate_b p $vp n $vn x $lx y $ly i $current {
        if {$time < $from || $time > $to} {
            continue
        }
        if {abs($i) > $conducting} {
            if {$time < $middle} {
                set low_a [expr {$low_a eq "" ? $a - $p : min($low_a, $a - $p)}]
                incr points_a
            } else {
                set low_b [expr {$low_b eq "" ? $b - $n : min($low_b, $b - $n)}]
                incr points_b
            }
        }
        set lx_high [expr {$lx_high eq "" ? $x - $p : max($lx_high, $x - $p)}]
        set ly_high [expr {$ly_high eq "" ? $y - $n : max($ly_high, $y - $n)}]
    }

    # refuse a flip with no conducting point
    foreach {switch points} [list A $points_a B $points_b] {
        if {$points == 0} {
            error "bridge: switch $switch carries no more than [expr {$conducting * 1e3}] mA anywhere in its flip from $from to $to s"
        }
    }
    return [dict create vgs_a_min_v $low_a vgs_a_points $points_a vgs_b_min_v $low_b \
        vgs_b_points $points_b lx_over_vp_cycle_v $lx_high ly_over_vn_cycle_v $ly_high]
}

# highest inductor current in each flip of the cycle from..to, in mA
proc bridge::peak_currents {waves from to} {
    foreach name {time i(l.xinductor.lflip)} {
        if {![dict exists $waves $name]} {
            error "bridge: no vector $name"
        }
    }
    set middle [expr {($from + $to) / 2.0}]
    set peak_a ""
    set peak_b ""
    foreach time [dict get $waves time] i [dict get $waves i(l.xinductor.lflip)] {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$time < $middle} {
            set peak_a [expr {$peak_a eq "" ? abs($i) : max($peak_a, abs($i))}]
        } else {
            set peak_b [expr {$peak_b eq "" ? abs($i) : max($peak_b, abs($i))}]
        }
    }
    if {$peak_a eq "" || $peak_b eq ""} {
        error "bridge: the waves have no point in one of the flips from $from to $to s"
    }
    return [dict create current_a_peak_ma [expr {1e3 * $peak_a}] current_b_peak_ma [expr {1e3 * $peak_b}]]
}

# VRECT at the start and the end of the waves
proc bridge::supply_figures {waves} {
    if {![dict exists $waves v(vrect)]} {
        error "bridge: no vector v(vrect)"
    }
    set vrect [dict get $waves v(vrect)]
    return [dict create vrect_start_v [lindex $vrect 0] vrect_end_v [lindex $vrect end]]
}

# read the waves of one run and add their figures to its figures.txt
#
# Each group of figures is kept or reported on its own, so a flip that carries
# no current still leaves VRECT and the peak currents in the record.
proc bridge::trace {run} {
    variable root
    set name [lindex $run 0]
    set folder [file join $root build bridge_study $name]
    set flips [expr {"vclock=0" ni [lindex $run 3]}]
    set names {time v(vrect) i(l.xinductor.lflip)}
    if {$flips} {
        lappend names v(xbridge.ga) v(xbridge.gb) v(vp) v(vn) v(lx) v(ly)
    }
    study::say "reading the waves of $name"

    # work out the last cycle
    set period [expr {1.0 / [bridge::parameter $run fp]}]
    set to [expr {[bridge::parameter $run settle] + [bridge::parameter $run cycles] * $period}]
    set from [expr {$to - $period}]
    set steps [list {bridge::supply_figures $waves} {bridge::peak_currents $waves $from $to}]
    if {$flips} {
        lappend steps {bridge::flip_figures $waves $from $to}
    }

    # read the waves and record each group
    set problems {}
    set channel [open [file join $folder figures.txt] a]
    try {
        if {[catch {bridge::read_raw [file join $folder waves.raw] $names} waves]} {
            lappend problems $waves
        } else {
            foreach step $steps {
                if {[catch $step figures]} {
                    lappend problems $figures
                    continue
                }
                dict for {figure value} $figures {
                    puts $channel "$figure = $value"
                }
            }
        }
        foreach problem $problems {
            puts $channel "problem: $problem"
            study::say "$name: $problem"
        }
    } finally {
        close $channel
    }
    return [expr {[llength $problems] == 0}]
}

# figures of one finished run, with its problems under the key problems
proc bridge::results {name} {
    variable root
    set path [file join $root build bridge_study $name figures.txt]
    if {![file exists $path]} {
        return [dict create problems {{not run}}]
    }
    set results [dict create problems {}]
    foreach line [bridge::read_lines $path] {
        if {[regexp {^problem: (.*)$} $line -> problem]} {
            dict lappend results problems $problem
        } elseif {[regexp {^(\S+) = (.*)$} $line -> figure value]} {
            dict set results $figure $value
        }
    }
    return $results
}

# a figure as printed in the summary
proc bridge::shown {results figure} {
    if {![dict exists $results $figure]} {
        return -
    }
    set value [dict get $results $figure]
    if {[string is integer -strict $value] || ![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

# one table of the summary
proc bridge::table {title names figures} {
    set rows [list [concat run $figures]]
    set notes {}
    foreach name $names {
        set results [bridge::results $name]
        lappend rows [concat $name [lmap figure $figures {bridge::shown $results $figure}]]
        foreach problem [dict get $results problems] {
            lappend notes "$name: $problem"
        }
    }
    set widths [lrepeat [expr {[llength $figures] + 1}] 0]
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([string length $cell], [lindex $widths $column])}]
            incr column
        }
    }
    set lines [list $title ""]
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-${width}s $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [concat $lines $notes [list ""]]
}

# compare one run's figures with the fine run's, each against its tolerance
#
# Returns a row {figure value fine difference tolerance verdict} for every figure
# of the tolerances. A figure that either run lacks is a miss, never a pass.
proc bridge::step_rows {results fine tolerances} {
    set rows {}
    dict for {figure tolerance} $tolerances {
        set values [lmap run [list $results $fine] {
            expr {[dict exists $run $figure] ? [dict get $run $figure] : ""}
        }]
        lassign $values value reference
        if {![string is double -strict $value] || ![string is double -strict $reference]} {
            lappend rows [list $figure $value $reference - $tolerance "not measured"]
            continue
        }
        set difference [expr {$value - $reference}]
        set verdict [expr {abs($difference) <= $tolerance ? "within" : "miss"}]
        lappend rows [list $figure $value $reference $difference $tolerance $verdict]
    }
    return $rows
}

# table of the step comparison, and the number of the bench's rows outside
# their tolerance
proc bridge::step_table {} {
    variable step_corners
    variable step_points
    variable step_pairs
    variable step_tolerances
    set lines [list "Step comparison against the fine runs, in each figure's own unit" ""]
    set heading [list point figure tolerance]
    foreach {group fine} $step_pairs {
        lappend heading $group $fine difference verdict
    }
    lappend lines [join $heading \t]
    set misses 0
    foreach corner $step_corners {
        foreach point $step_points {
            lassign $point current load
            set tag ${current}_${load}_$corner
            set columns {}
            foreach {group fine} $step_pairs {
                lappend columns [bridge::step_rows [bridge::results ${group}_$tag] \
                    [bridge::results ${fine}_$tag] $step_tolerances]
            }
            set index 0
            dict for {figure tolerance} $step_tolerances {
                set cells [list $tag $figure $tolerance]
                foreach rows $columns {
                    lassign [lindex $rows $index] - value reference difference - verdict
                    lappend cells [bridge::number $value] [bridge::number $reference] \
                        [bridge::number $difference] $verdict
                }
                if {[lindex $columns 0 $index 5] ne "within"} {
                    incr misses
                }
                lappend lines [join $cells \t]
                incr index
            }
        }
    }
    lappend lines "" "$misses rows of the bench's step outside their tolerance" ""
    return [list $lines $misses]
}

# a number as printed in a table, or the text as it is
proc bridge::number {value} {
    if {[string is double -strict $value]} {
        return [format %.5g $value]
    }
    return $value
}

# scan the kept waves of a stress run and add the stress figures to its figures.txt
#
# The scan reads the deck that ran and every file that it includes, so every
# device of the schematic is covered, inner nets too.
proc bridge::stress {run} {
    variable root
    set name [lindex $run 0]
    set folder [file join $root build bridge_study $name]
    study::say "scanning the waves of $name for oxide stress"
    set channel [open [file join $folder figures.txt] a]
    try {
        if {[catch {stress::scan [file join $folder deck.sp] [file join $folder waves.raw]} result]} {
            puts $channel "problem: $result"
            study::say "$name: $result"
            return 0
        }
        dict for {figure value} [bridge::stress_figures $result] {
            puts $channel "$figure = $value"
        }
    } finally {
        close $channel
    }
    return 1
}

# the largest |Vgs| and |Vgd| of a stress scan, each with its device and time
proc bridge::stress_figures {result} {
    set figures [dict create]
    foreach kind {vgs vgd} {
        set best ""
        foreach device [dict get $result devices] {
            if {$best eq "" || [dict get $device $kind] > [dict get $best $kind]} {
                set best $device
            }
        }
        if {$best eq ""} {
            error "bridge: the stress scan holds no device"
        }
        dict set figures ${kind}_max_v [dict get $best $kind]
        dict set figures ${kind}_max_device [dict get $best name]
        dict set figures ${kind}_max_time_s [dict get $best ${kind}_time]
    }
    return $figures
}

# write the summary of every run
proc bridge::summary {} {
    variable root
    set runs [bridge::runs]
    set names [lmap run $runs {lindex $run 0}]
    set widths [lmap run $runs {expr {[lindex $run 5] ne "" ? [lindex $run 0] : [continue]}}]
    set lines [bridge::table "Switch width sweep, rl=20k" $widths \
        {vf1_v vf2_v vstart1_v vstart2_v flip_loss_pct vrect_v mdde_drop_mv reverse_charge_pct sense_supply_worst_ua seconds}]
    lappend lines {*}[bridge::table "Drivers from 1.3 V, ss_m40, rl=10k, three cycles" \
        [lsearch -all -inline $names low_supply_*] \
        {vf1_v vf2_v vstart1_v vstart2_v vrect_v vrect_start_v vrect_end_v seconds}]
    lappend lines {*}[bridge::table "Step comparison runs" [lsearch -all -inline $names step_*] \
        {vrect_v mdde_drop_mv reverse_charge_pct vf1_v vf2_v sense_supply_cycle_0 sense_supply_cycle_1 seconds}]
    lappend lines {*}[lindex [bridge::step_table] 0]
    lappend lines {*}[bridge::table "Oxide stress over the whole run, ip=600u" \
        [lsearch -all -inline $names stress_*] \
        {vgs_max_v vgs_max_device vgs_max_time_s vgd_max_v vgd_max_device vgd_max_time_s vrect_peak_v}]
    lappend lines {*}[bridge::table "Flip switch traces over the last cycle" \
        [concat [lsearch -all -inline $names trace_*] low_supply_ss_m40] \
        {current_a_peak_ma current_b_peak_ma vgs_a_min_v vgs_a_points vgs_b_min_v vgs_b_points lx_over_vp_cycle_v ly_over_vn_cycle_v lx_over_vp_v ly_over_vn_v vrect_end_v}]
    set manifest [file join $root build bridge_study inputs manifest.txt]
    if {[file exists $manifest]} {
        lappend lines "Cells and benches taken, sha256, modified" "" {*}[bridge::read_lines $manifest] ""
    }
    set path [file join $root build bridge_study summary.txt]
    bridge::write_lines $path $lines
    study::say "summary in [file join build bridge_study summary.txt]"
    return $path
}

# run the study, read the kept waves and write the summary
proc bridge::main {names} {
    # run through the MDDE study's scheduler
    #
    # study::main and study::start call study::runs and study::prepare by name,
    # so they are replaced only here, when the study runs, and a test that
    # loads this file leaves the MDDE study as it is.
    proc ::study::runs {} {bridge::runs}
    proc ::study::prepare {run} {bridge::prepare $run}
    bridge::snapshot
    set failed [study::main $names]

    # read the waves of every selected run that kept them
    foreach run [bridge::runs] {
        if {([llength $names] && [lindex $run 0] ni $names) || "save=1" ni [lindex $run 3]} {
            continue
        }
        if {![bridge::trace $run]} {
            incr failed
        }
        if {[string match stress_* [lindex $run 0]] && ![bridge::stress $run]} {
            incr failed
        }
    }

    bridge::summary
    return $failed
}

# take the stress scan, which reads raw files with bridge::read_raw above
source [file join [file dirname [file normalize [info script]]] stress_scan.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::run_as_script bridge bridge::main
}
