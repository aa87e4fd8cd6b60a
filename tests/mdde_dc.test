# MDDE terminal bench figure tests

package require tcltest
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval mdde_dc_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # supply, peak current, and the times of both phases in us as in the deck
    variable vdd 5.0
    variable ip 600e-6
    variable phases {
        one {start 20 top 320 knee 322 finish 572}
        two {start 612 top 912 knee 914 finish 1164}
    }

    # phase, terminal, sign of the current drawn from the terminal and of the
    # terminal voltage, which sits on the rail for a positive sign
    variable elements {
        pp {one p 1 1}
        nn {one n -1 -1}
        np {two p -1 -1}
        pn {two n 1 1}
    }

    # figures of every element in mV, and the scale of its current, unless a
    # case sets its own
    variable defaults {junction 650 on 120 drop 40 release 10 scale 1}
}
source [file join $mdde_dc_test::root scripts mdde_study.tcl]

# sweeps, ramp and figure part of the bench's control block
proc mdde_dc_test::section {} {
    return [bench_part mdde_dc "* sweep the junctions on each terminal" ".endc"]
}

# PWL source of points, each pair a time in us and a value
proc mdde_dc_test::source_line {name plus minus points} {
    set lines [list "$name $plus $minus dc 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ ${time}u $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# forward voltage in V and forward current in A of one element through its phase
#
# The forward voltage ramps at 1 mV/us from the phase start, so the current
# passes a tenth of ip at the turn-on voltage. On the 2 us fall the current
# passes ip at 1.2 us, inside a flat stretch at the drop, and 100 us after the
# knee it passes a hundredth of ip inside a flat stretch at the release. The
# scale multiplies the current.
proc mdde_dc_test::forward_wave {phase figures} {
    variable phases
    set times [dict get $phases $phase]
    dict with times {}
    dict with figures {}
    set released [expr {$knee + 100}]
    set voltage [list $start 0 $top 300 [expr {$top + 0.5}] $drop [expr {$top + 1.8}] $drop \
        $knee 30 [expr {$released - 2}] $release [expr {$released + 2}] $release $finish -20]
    set current [list $start 0 [expr {$start + $on - 1}] 0 [expr {$start + $on + 1}] 120e-6 \
        $top 1.2e-3 $knee 0.2e-3 [expr {$released - 1}] 12e-6 [expr {$released + 1}] 0 $finish 0]
    return [list [lmap {time value} $voltage {list $time [expr {$value / 1000.0}]}] \
        [lmap {time value} $current {list $time [expr {$value * $scale}]}]]
}

# junction current on a terminal, a diode on either side, that only the sweeps see
#
# The current is ip times an exponential of 25 mV, so its logarithm is a
# straight line in voltage and the sweep reads the junction exactly. It stops
# once the deck puts the supply back for the ramp.
proc mdde_dc_test::junction_line {terminal positive negative} {
    variable ip
    set node v$terminal
    set forward "$ip * exp((v($node) - [expr {$positive / 1000.0}]) / 0.025)"
    set backward "-$ip * exp((-v($node) - [expr {$negative / 1000.0}]) / 0.025)"
    return "Bjunction_$terminal $node 0 i = v(vrect_a) > 2.5 ? 0 : (v($node) > 0 ? $forward : $backward)"
}

# run the deck's sweeps, ramp and figures on made-up terminals
#
# The options give each element's figures that differ from the defaults and
# stray pulses, each {terminal from to current} with the current drawn from
# the terminal, placed where no element current flows. Return the log, or an
# error with the log when ngspice would not run.
proc mdde_dc_test::run {label options} {
    variable root
    variable vdd
    variable ip
    variable phases
    variable elements
    variable defaults
    set options [dict merge [dict create figures {} strays {}] $options]

    # gather each terminal's voltage and current from its two elements
    set voltages [dict create p [list [list 0 $vdd]] n {{0 0}}]
    set currents [dict create p {{0 0}} n {{0 0}}]
    set junctions {}
    dict for {element setting} $elements {
        lassign $setting phase terminal current_sign voltage_sign
        set figures $defaults
        if {[dict exists $options figures $element]} {
            set figures [dict merge $figures [dict get $options figures $element]]
        }
        dict set junctions $element [dict get $figures junction]
        lassign [forward_wave $phase $figures] voltage current
        foreach point $voltage {
            lassign $point time value
            set value [expr {$voltage_sign > 0 ? $vdd + $value : -$value}]
            dict lappend voltages $terminal [list $time $value]
        }
        foreach point $current {
            lassign $point time value
            dict lappend currents $terminal [list $time [expr {$current_sign * $value}]]
        }
    }
    foreach stray [dict get $options strays] {
        lassign $stray terminal from to current
        dict lappend currents $terminal [list $from 0] [list [expr {$from + 1}] $current] \
            [list [expr {$to - 1}] $current] [list $to 0]
    }

    # write the circuit and the control block
    set lines [list "* MDDE terminal bench figures test" ".param vdd=$vdd ip=$ip max_step=0.5u"]
    dict for {phase times} $phases {
        set suffix [expr {$phase eq "one" ? "" : "2"}]
        dict for {name time} $times {
            lappend lines ".param $name$suffix=${time}u"
        }
    }
    foreach name {vdd ip max_step start top knee finish start2 top2 knee2 finish2} {
        lappend lines ".csparam $name={$name}"
    }
    lappend lines "Vsupply vrect_a 0 $vdd" "Vrail_p vrect_p 0 $vdd" "Vrail_n vrect_n 0 $vdd" \
        "Vss_p vss_p 0 0" "Vss_n vss_n 0 0"
    foreach terminal {p n} {
        set voltage [concat {*}[lsort -real -index 0 [dict get $voltages $terminal]]]
        set current [concat {*}[lsort -real -index 0 [dict get $currents $terminal]]]
        lappend lines [source_line Vdrive_$terminal v$terminal 0 $voltage] \
            [source_line Iterm_$terminal v$terminal 0 $current]
    }
    lappend lines [junction_line p [dict get $junctions pp] [dict get $junctions np]] \
        [junction_line n [dict get $junctions pn] [dict get $junctions nn]]
    lappend lines .control [string trimright [section]] .endc .end
    set folder [file join $root build tests mdde_dc]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # run it
    puts "mdde_dc.test: running the figures on $label"
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$failed} {
        error "mdde_dc.test: ngspice failed on $label: $output"
    }
    return $output
}

# named figures of a log, each to three places, missing, or absent
proc mdde_dc_test::pick {log names} {
    lassign [study::figures $log] figures missing
    return [lmap name $names {
        if {[dict exists $figures $name]} {
            format %.3f [dict get $figures $name]
        } elseif {$name in $missing} {
            set name missing
        } else {
            set name absent
        }
    }]
}

# least margin and greatest drop of a run of given figures
proc mdde_dc_test::worst {label figures} {
    set log [run $label [dict create figures $figures]]
    return [pick $log {sense_margin_mv drop_mv}]
}

tcltest::test mdde_dc-1.0 {the sweeps and figures are found in the deck} -body {
    puts "mdde_dc.test: reading the sweeps and figures of mdde_dc.sp"
    set section [mdde_dc_test::section]
    list [string match "*dc vdrive_p 0.3 1.0 20m*" $section] [string match "*sense_margin_mv*" $section]
} -result {1 1}

tcltest::test mdde_dc-1.1 {every element's junction, turn-on, drop and release are its own} -body {
    # np and pn release in the second phase on the terminals of pp and nn,
    # which must keep their releases of the first
    set figures {
        pp {junction 640 on 110 drop 35 release 8}
        nn {junction 620 on 150 drop 45 release -4}
        np {junction 660 on 130 drop 25 release 12}
        pn {junction 600 on 170 drop 55 release -6}
    }
    set log [mdde_dc_test::run "distinct figures of every element" [dict create figures $figures]]
    set values {}
    foreach figure {junction on drop release sense_margin} {
        lappend values [mdde_dc_test::pick $log [lmap element {pp nn np pn} {list ${figure}_${element}_mv}]]
    }
    lappend values [mdde_dc_test::pick $log {sense_margin_mv drop_mv}]
} -result {{640.000 620.000 660.000 600.000} {110.000 150.000 130.000 170.000} {35.000 45.000 25.000 55.000} {8.000 -4.000 12.000 -6.000} {530.000 470.000 530.000 430.000} {430.000 55.000}}

tcltest::test mdde_dc-2.1 {the least margin and the greatest drop are read with pp, then pn, carrying the margin} -body {
    list [mdde_dc_test::worst "pp least margin, nn greatest drop" {
        pp {on 200 drop 20} nn {on 120 drop 50} np {on 130 drop 30} pn {on 140 drop 40}
    }] [mdde_dc_test::worst "pn least margin, pp greatest drop" {
        pp {on 120 drop 55} nn {on 130 drop 20} np {on 140 drop 30} pn {on 210 drop 40}
    }]
} -result {{450.000 50.000} {440.000 55.000}}

tcltest::test mdde_dc-2.2 {the least margin and the greatest drop are read with nn, then np, carrying the margin} -body {
    list [mdde_dc_test::worst "nn least margin by its junction, pn greatest drop" {
        nn {junction 575} pn {drop 60}
    }] [mdde_dc_test::worst "np least margin and greatest drop" {
        np {junction 600 on 170 drop 45}
    }]
} -result {{455.000 60.000} {430.000 45.000}}

tcltest::test mdde_dc-3.1 {a turn-on in the second phase on the terminal of pp or nn is not read as theirs} -body {
    # pp and nn stay under a tenth of ip in the first phase, and their own
    # terminals draw 200 uA their way 40 us into the second
    set options [dict create figures {pp {scale 0.04} nn {scale 0.04}} \
        strays {{p 652 672 200e-6} {n 652 672 -200e-6}}]
    set log [mdde_dc_test::run "pp and nn on in the second phase" $options]
    mdde_dc_test::pick $log {on_pp_mv on_nn_mv on_np_mv on_pn_mv sense_margin_mv}
} -result {missing missing 120.000 120.000 missing}

tcltest::test mdde_dc-4.1 {a turn-on that is never reached leaves no least margin} -body {
    # pn peaks at 48 uA, under a tenth of ip
    set log [mdde_dc_test::run "pn under a tenth of ip" [dict create figures {pn {scale 0.04}}]]
    mdde_dc_test::pick $log {on_pn_mv sense_margin_pn_mv sense_margin_mv \
        sense_margin_pp_mv sense_margin_nn_mv sense_margin_np_mv}
} -result {missing missing missing 530.000 530.000 530.000}

tcltest::test mdde_dc-4.2 {a junction that the sweep never takes to ip leaves no least margin} -body {
    # the junction of pp passes ip at 1050 mV, past the end of its sweep
    set log [mdde_dc_test::run "the junction of pp past the sweep" [dict create figures {pp {junction 1050}}]]
    mdde_dc_test::pick $log {junction_pp_mv sense_margin_pp_mv sense_margin_mv sense_margin_nn_mv}
} -result {missing missing missing 530.000}

tcltest::cleanupTests
