# MDDE study runs

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable workers [expr {[info exists ::env(LIEFLIP_STUDY_WORKERS)] ? $::env(LIEFLIP_STUDY_WORKERS) : 2}]
    variable includes {transducer.inc mdde_bridge_study.inc bridge_parasitics.inc}

    # corners of the specification: name, process, temperature, supply
    variable corners {
        tt_m40 tt -40 5.0
        tt_27  tt  27 5.0
        tt_125 tt 125 5.0
        ss_m40 ss -40 4.5
        ss_27  ss  27 4.5
        ss_125 ss 125 4.5
        ff_m40 ff -40 5.0
        ff_27  ff  27 5.0
        ff_125 ff 125 5.0
    }

    # corners of the bridge runs
    variable bridge_corners {tt_27 ss_m40 ss_125 ff_125}

    # corners, currents and loads of the sense supply sweep
    variable sweep_corners {tt_27 ss_m40 ff_125}
    variable sweep_currents {200u 300u 500u 600u}
    variable sweep_loads {10k 20k 50k 100k 200k}

    # element of the study's fourth candidate, before the latch repair
    variable former_revision 988c131
}

# print a progress line
proc study::say {text} {
    puts "study: $text"
    flush stdout
}

# every run: name, deck, corner, parameters, whether the parasitics stay in, and
# the revision whose cells it takes (none for the working tree)
proc study::runs {} {
    variable corners
    variable bridge_corners
    variable sweep_corners
    variable sweep_currents
    variable sweep_loads
    variable former_revision
    set runs {}
    foreach {corner process temp vdd} $corners {
        lappend runs [list loop_$corner mdde_latch_loop.sp $corner {} 1 {}]
    }
    foreach corner $bridge_corners {
        lappend runs [list dc_$corner mdde_study_dc.sp $corner {} 1 {}]
        lappend runs [list operate_$corner mdde_study.sp $corner {ip=600u rl=20k} 1 {}]
        lappend runs [list operate_gear_$corner mdde_study.sp $corner {ip=600u rl=20k gear=1} 1 {}]
        lappend runs [list operate_1u_$corner mdde_study.sp $corner {ip=600u rl=20k max_step=1u} 1 {}]
        lappend runs [list operate_1u_gear_$corner mdde_study.sp $corner \
            {ip=600u rl=20k max_step=1u gear=1} 1 {}]
        lappend runs [list clock_stop_$corner mdde_study.sp $corner \
            {ip=600u rl=20k vinit=3 clock_stop=5m cycles=4 measured=2} 1 {}]
        lappend runs [list cold_10k_$corner mdde_cold_start.sp $corner {ip=600u rl=10k} 1 {}]
        lappend runs [list cold_200k_$corner mdde_cold_start.sp $corner {ip=600u rl=200k} 1 {}]
        lappend runs [list cold_10k_bare_$corner mdde_cold_start.sp $corner {ip=600u rl=10k} 0 {}]
    }

    # sweep Ip at 20 kohm from a start near the settled VRECT, with the sense
    # circuits on their own 5 V supply, because below about 2.5 V of VRECT they
    # have none of their own
    foreach {current start} {20u 0.2 50u 0.45 100u 0.9 200u 1.75 400u 3.5} {
        lappend runs [list sweep_$current mdde_study.sp tt_27 \
            [list ip=$current rl=20k vinit=$start cycles=8 separate_supply=1] 1 {}]
    }
    lappend runs [list late_release_tt_27 mdde_study.sp tt_27 \
        {ip=600u rl=20k lead=100u release_delay=1.5u cycles=3} 1 {}]

    # sweep the sense supply over Ip and RL, and the former element at tt 27 C
    foreach corner $sweep_corners {
        foreach current $sweep_currents {
            foreach load $sweep_loads {
                lappend runs [study::supply_run supply_${corner}_${current}_$load \
                    $corner $current $load {}]
            }
        }
    }
    foreach current $sweep_currents {
        foreach load $sweep_loads {
            lappend runs [study::supply_run supply_former_tt_27_${current}_$load \
                tt_27 $current $load $former_revision]
        }
    }

    # keep the waveforms of the former element at the rows' point, to be read
    # node by node
    set run [study::supply_run trace_former_tt_27 tt_27 600u 20k $former_revision]
    lset run 3 [concat [lindex $run 3] save=1]
    lappend runs $run
    return $runs
}

# one run of the sense supply sweep, six cycles from an estimate of the settled VRECT
proc study::supply_run {name corner current load revision} {
    set start [study::settled_guess [study::value $current] [study::value $load]]
    return [list $name mdde_study.sp $corner \
        [list ip=$current rl=$load vinit=$start cycles=6 measured=5] 1 $revision]
}

# settled VRECT of the bridge by charge balance over a half cycle
#
# The transducer delivers Ip / (pi fp) per half cycle. Cp takes its share from
# the flipped voltage, about 0.63 VRECT, up to VRECT, and the load takes the
# rest. The result is scaled to the study's runs at 600 uA and 400 uA, 20 kohm,
# and held below the stand-in clamp.
proc study::settled_guess {current load} {
    set fp 200.0
    set cp 110e-9
    set charge [expr {$current / (acos(-1) * $fp)}]
    set vrect [expr {0.92 * $charge / (1.0 / (2 * $fp * $load) + $cp * (1 - 0.63))}]
    return [format %.2f [expr {min($vrect, 5.05)}]]
}

# a SPICE value with a scale suffix, as a number
proc study::value {text} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12}
    foreach {suffix scale} $scales {
        if {[regexp "^(\[0-9.\]+)$suffix\$" $text -> number]} {
            return [expr {$number * $scale}]
        }
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "study: cannot read the value \"$text\""
}

# corner values by name
proc study::corner {name} {
    variable corners
    foreach {corner process temp vdd} $corners {
        if {$corner eq $name} {
            return [list $process $temp $vdd]
        }
    }
    error "study: no corner $name"
}

# end a deck with the corner and the run's parameters, and raise gmin for a retry
proc study::finish_deck {lines deck corner parameters retry} {
    lassign [study::corner $corner] process temp vdd
    if {[lindex $lines end] ne ".end"} {
        error "study: $deck does not end with .end"
    }
    set lines [lrange $lines 0 end-1]
    if {$retry ne "" && $retry} {
        set index [lsearch -exact $lines .control]
        if {$index < 0} {
            error "study: $deck has no .control line for the retry's gmin"
        }
        set lines [linsert $lines [expr {$index + 1}] "option gmin=1e-10"]
    }
    lappend lines ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temp" ".param vdd=$vdd"
    foreach parameter $parameters {
        lappend lines ".param $parameter"
    }
    lappend lines .end
    return $lines
}

# write the deck of one run into its own folder
proc study::prepare {run} {
    variable root
    variable includes
    lassign $run name deck corner parameters parasitics revision retry
    set folder [file join $root build study $name]
    file delete -force $folder
    file mkdir $folder

    # take the cells of an earlier revision into the run's folder
    set cells [file join $root cells]
    if {$revision ne ""} {
        set cells [file join $folder cells]
        file mkdir $cells
        foreach cell {mdde_gates mdde_bias mdde_n mdde_p} {
            set channel [open [file join $cells $cell.spice] w]
            puts $channel [exec git -C $root show $revision:cells/$cell.spice]
            close $channel
        }
    }

    # copy the includes, with the parasitics left empty when they are left out
    foreach include $includes {
        set target [file join $folder $include]
        if {$include eq "bridge_parasitics.inc" && !$parasitics} {
            set channel [open $target w]
            puts $channel "* parasitic junction devices left out"
            close $channel
        } else {
            file copy [file join $root benches $include] $target
        }
    }

    # point the deck at the cells and append the corner after it
    set channel [open [file join $root benches $deck]]
    set text [read $channel]
    close $channel
    set text [string map [list ../cells/ $cells/] $text]
    set lines [study::finish_deck [split [string trimright $text \n] \n] $deck $corner $parameters $retry]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# read the figures that a run printed
#
# Every line "name = value" must carry a number, so a measure that failed is
# reported as a missing figure, never read as zero.
proc study::figures {log} {
    set figures [dict create]
    set missing {}
    foreach line [split $log \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = ?(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {[string is double -strict $value]} {
            dict set figures $name $value
        } else {
            lappend missing $name
        }
    }
    return [list $figures $missing]
}

# start one run in the background
#
# The shell prints the status and the time once ngspice has ended, and the
# channel's reader collects them.
proc study::start {run} {
    variable output
    set folder [study::prepare $run]
    set script "cd '$folder' && start=\$(date +%s%N); ngspice -b deck.sp > run.log 2>&1; code=\$?;\
        echo status \$code; echo nanoseconds \$((\$(date +%s%N) - start))"
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list study::collect $channel]
    return [list $channel $folder]
}

# gather what a run's shell prints, and queue the run once it has ended
proc study::collect {channel} {
    variable output
    variable ended
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ended $channel
    }
}

# whether a run stopped with 'timestep too small' on its first try
proc study::retry_needed {status log retried} {
    return [expr {$status ne "0" && !$retried && [string match "*Timestep too small*" $log]}]
}

# finish one run and record its figures
#
# Return ok, problem, or retry for a first run that stopped with 'timestep too
# small', which runs again once with gmin raised from 1e-12 to 1e-10.
proc study::finish {run result folder} {
    set status [expr {[regexp {status (\d+)} $result -> code] ? $code : "none"}]
    if {[regexp {nanoseconds (\d+)} $result -> nanoseconds]} {
        set seconds [format %.1f [expr {$nanoseconds / 1e9}]]
    } else {
        set seconds none
    }
    set log_channel [open [file join $folder run.log]]
    set log [read $log_channel]
    close $log_channel
    lassign [study::figures $log] figures missing
    set name [lindex $run 0]
    set retried [expr {[lindex $run 6] ne "" && [lindex $run 6]}]
    if {[study::retry_needed $status $log $retried]} {
        study::say "$name stopped with 'timestep too small' after $seconds s, running it again with gmin 1e-10"
        return retry
    }
    set problems {}
    if {$status ne "0"} {
        lappend problems "ngspice ended with status $status"
    }
    if {[dict size $figures] == 0} {
        lappend problems "no figure printed"
    }
    if {[llength $missing]} {
        lappend problems "not measured: [join $missing {, }]"
    }
    set channel [open [file join $folder figures.txt] w]
    puts $channel "seconds = $seconds"
    if {$retried} {
        puts $channel "gmin_retry = 1"
    }
    dict for {figure value} $figures {
        puts $channel "$figure = $value"
    }
    foreach problem $problems {
        puts $channel "problem: $problem"
    }
    close $channel
    study::say "$name done in $seconds s[expr {[llength $problems] ? ", [join $problems {; }]" : ""}]"
    return [expr {[llength $problems] ? "problem" : "ok"}]
}

proc study::main {names} {
    variable workers
    if {![string is integer -strict $workers] || $workers < 1} {
        error "study: LIEFLIP_STUDY_WORKERS must be a whole number of 1 or more, not \"$workers\""
    }
    set runs [study::runs]
    if {[llength $names]} {
        set runs [lmap run $runs {expr {[lindex $run 0] in $names ? $run : [continue]}}]
        if {[llength $runs] != [llength $names]} {
            error "study: unknown run among $names"
        }
    }

    # keep at most the worker count running, and finish each run as it ends
    variable output
    variable ended {}
    set queue $runs
    set running [dict create]
    set failed 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $workers} {
            set run [lindex $queue 0]
            set queue [lrange $queue 1 end]
            study::say "starting [lindex $run 0]"
            lassign [study::start $run] channel folder
            dict set running $channel [list $run $folder]
        }
        if {![llength $ended]} {
            vwait study::ended
        }
        set channel [lindex $ended 0]
        set ended [lrange $ended 1 end]
        lassign [dict get $running $channel] run folder
        dict unset running $channel
        set result $output($channel)
        unset output($channel)
        catch {close $channel}
        switch [study::finish $run $result $folder] {
            retry {
                set again [lrange [concat $run [lrepeat 7 {}]] 0 5]
                lappend again 1
                set queue [linsert $queue 0 $again]
            }
            problem {
                incr failed
            }
        }
    }
    study::say "[llength $runs] runs, $failed with problems"
    return $failed
}

# run a study driver from the command line, and exit with its status
proc study::run_as_script {label main} {
    global argv
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "$label: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {$main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::run_as_script study study::main
}
