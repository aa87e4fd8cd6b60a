# Shared helpers of the proc tests

# run a call that must be refused, and fail it if it is accepted or leaves a cell behind
proc refused {args} {
    set before [cellname list allcells]
    set code [catch {uplevel 1 $args} message]
    set added [lmap cell [cellname list allcells] {
        if {$cell in $before} continue
        set cell
    }]
    if {$code == 0} {
        return -code error "accepted, returned: $message"
    }
    if {[llength $added]} {
        return -code error "refused but left [join $added {, }] behind: $message"
    }
    return -code error $message
}

# find each port's label and return its layer and rectangle
proc port_labels {cell ports} {
    load $cell -silent
    set found {}
    foreach port [lsort [dict keys $ports]] {
        select clear
        findlabel $port
        select area labels
        if {[lsort -unique [setlabel text]] ne [list $port]} {
            lappend found $port none
            continue
        }
        lappend found $port [list {*}[lsort -unique [setlabel layer]] {*}[lieflip::box_get]]
    }
    select clear
    return $found
}

# same ports, sorted by name
proc sorted_ports {ports} {
    set sorted {}
    foreach port [lsort [dict keys $ports]] {
        lappend sorted $port [dict get $ports $port]
    }
    return $sorted
}

# use the full DRC deck
drc style drc(full)

# run the full DRC over a cell and describe the first few errors
proc drc_errors {cell} {
    load $cell -silent
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    if {$count eq "0"} {
        return 0
    }
    units microns
    set reasons {}
    foreach {reason boxes} [drc listall why] {
        lappend reasons "$reason ([llength $boxes] areas, first at [lindex $boxes 0])"
    }
    return "$count errors: [join [lrange $reasons 0 4] {; }]"
}

# text of a bench deck from one mark to the next, as the bench tests run it
namespace eval bench_part {
    variable benches [file normalize [file join [file dirname [info script]] .. benches]]
}
proc bench_part {bench first_mark last_mark} {
    set path [file join $bench_part::benches $bench.sp]
    set channel [open $path]
    set deck [read $channel]
    close $channel
    set first [string first $first_mark $deck]
    set last [string first $last_mark $deck]
    if {$first < 0 || $last < $first} {
        error "$bench.sp holds no part from \"$first_mark\" to \"$last_mark\""
    }
    return [string range $deck $first [expr {$last - 1}]]
}

# PWL source of points, each a time and a value
proc pwl_source {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# PWL points of rectangular current pulses, each {from to current} with the times in us
#
# Each edge takes 1 ns centred on its time, so a pulse cut anywhere but in an
# edge holds exactly its current times its time on either side.
proc current_pulses {pulses} {
    set corners {}
    foreach pulse $pulses {
        lassign $pulse from to current
        set begin [expr {$from * 1e-6}]
        set end [expr {$to * 1e-6}]
        lappend corners [list [expr {$begin - 0.5e-9}] 0 [expr {$begin + 0.5e-9}] $current \
            [expr {$end - 0.5e-9}] $current [expr {$end + 0.5e-9}] 0]
    }
    return [concat {0 0} {*}[lsort -real -index 0 $corners]]
}

# pulses of every element, a dict of lists of {from to current}, moved later by a time in us
proc shifted_pulses {currents delay} {
    return [dict map {element pulses} $currents {
        lmap pulse $pulses {
            lassign $pulse from to current
            list [expr {$from + $delay}] [expr {$to + $delay}] $current
        }
    }]
}

# named figures of a bench log, each to three places, the text printed in
# place of a number, or absent
proc log_figures {log names} {
    lassign [study::figures $log] figures missing
    return [lmap name $names {
        if {[dict exists $figures $name]} {
            format %.3f [dict get $figures $name]
        } elseif {[regexp -line "^$name = (.+)\$" $log -> text]} {
            string trim $text
        } else {
            set name absent
        }
    }]
}
