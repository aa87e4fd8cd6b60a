# Bridge study driver tests

package require tcltest

namespace eval bridge_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bridge_study]
    variable folder [file join [tcltest::temporaryDirectory] bridge_study]
    variable sizes_500 {fingers 20 ad 5.125 as 5.4875 pd 25.41 ps 27.939}
}
source [file join $bridge_test::root scripts bridge_study.tcl]

# copy the case cells into a fresh folder, with one file's text mapped
proc bridge_test::cases_with {file map} {
    variable cases
    variable folder
    set source [file join $folder source]
    file delete -force $folder
    file mkdir $source
    foreach name {mdde_bridge.spice flip_driver.spice} {
        set lines [bridge::read_lines [file join $cases $name]]
        if {$name eq $file} {
            set lines [split [string map $map [join $lines \n]] \n]
        }
        bridge::write_lines [file join $source $name] $lines
    }
    return $source
}

# write the width copies of the case cells and return their lines that match
proc bridge_test::copies {source width sizes boot pattern} {
    variable folder
    set target [file join $folder copies]
    file mkdir $target
    bridge::write_cells $source $target $width $sizes $boot
    set found {}
    foreach name {mdde_bridge.spice flip_driver.spice} {
        lappend found {*}[lsearch -all -inline -regexp [bridge::read_lines [file join $target $name]] $pattern]
    }
    return $found
}

tcltest::test bridge-1.1 {both flip switches take the finger count and junctions, a look-alike keeps its own} -body {
    bridge_test::copies [bridge_test::cases_with {} {}] 500 $bridge_test::sizes_500 10 {^XSA|^XSB}
} -result {{XSA LX GA VP VP sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=20 ad=5.125 as=5.4875 pd=25.41 ps=27.939} {XSB LY GB VN VN sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=20 ad=5.125 as=5.4875 pd=25.41 ps=27.939} {XSAMPLE LX GA VP VP sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=2 ad=1 as=1 pd=1 ps=1}}

tcltest::test bridge-1.2 {the boot capacitor takes its m, a look-alike keeps its own} -body {
    bridge_test::copies [bridge_test::cases_with {} {}] 500 $bridge_test::sizes_500 10 {^XCB}
} -result {{XCB BOOT S sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=10} {XCBIAS BOOT G sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2}}

tcltest::test bridge-1.3 {the copy includes the source cells and the driver copy} -body {
    set source [bridge_test::cases_with {} {}]
    string map [list $source SOURCE $bridge_test::folder FOLDER] \
        [bridge_test::copies $source 500 $bridge_test::sizes_500 10 {^\.include}]
} -result {{.include SOURCE/gates.spice} {.include FOLDER/copies/flip_driver.spice}}

tcltest::test bridge-1.4 {a bridge without its XSB line is refused} -body {
    set source [bridge_test::cases_with mdde_bridge.spice {XSB XSX}]
    bridge_test::copies $source 500 $bridge_test::sizes_500 10 {^XSA}
} -returnCodes error -match glob -result {bridge: */source/mdde_bridge.spice has 0 XSB lines, not one}

tcltest::test bridge-1.5 {a driver without its XCB line is refused} -body {
    set source [bridge_test::cases_with flip_driver.spice {{XCB BOOT} {XCX BOOT}}]
    bridge_test::copies $source 500 $bridge_test::sizes_500 10 {^XCB}
} -returnCodes error -match glob -result {bridge: */source/flip_driver.spice has 0 XCB lines, not one}

tcltest::test bridge-1.6 {an XSA line that sets no drain area is refused} -body {
    set source [bridge_test::cases_with mdde_bridge.spice {{m=40 ad=3.5 as=3.6813} {m=40 as=3.6813}}]
    bridge_test::copies $source 500 $bridge_test::sizes_500 10 {^XSA}
} -returnCodes error -match glob -result {bridge: the XSA line of */source/mdde_bridge.spice does not set ad exactly once}

tcltest::test bridge-1.7 {a switch of another finger width is refused} -body {
    set source [bridge_test::cases_with mdde_bridge.spice {{W=25 L=0.5 m=40} {W=20 L=0.5 m=40}}]
    bridge_test::copies $source 500 $bridge_test::sizes_500 10 {^XSA}
} -returnCodes error -match glob -result {bridge: the XSA line of */source/mdde_bridge.spice has W=20, not the 25 um finger}

tcltest::test bridge-1.8 {a width of no whole finger count is refused} -body {
    bridge_test::copies [bridge_test::cases_with {} {}] 510 $bridge_test::sizes_500 10 {^XSA}
} -returnCodes error -result {bridge: 510 um is not a whole number of 25 um fingers}

tcltest::test bridge-1.9 {junction sizes of another finger count are refused} -body {
    bridge_test::copies [bridge_test::cases_with {} {}] 1000 $bridge_test::sizes_500 20 {^XSA}
} -returnCodes error -result {bridge: the junction sizes are for 20 fingers, not 40}

tcltest::test bridge-2.1 {every run has its own name and a known corner} -body {
    set names [lmap run [bridge::runs] {lindex $run 0}]
    set corners [lsort -unique [lmap run [bridge::runs] {lindex $run 2}]]
    foreach corner $corners {
        study::corner $corner
    }
    list [expr {[llength $names] == [llength [lsort -unique $names]]}] $corners
} -result {1 {ff_125 ss_125 ss_m40 tt_27}}

tcltest::test bridge-2.2 {every width runs at both width corners with its boot capacitor} -body {
    lmap run [bridge::runs] {
        if {[lindex $run 5] eq ""} continue
        list [lindex $run 0] [dict get $bridge::boots [lindex $run 5]]
    }
} -result {{width_500_tt_27 10} {width_1000_tt_27 20} {width_2000_tt_27 40} {width_500_ss_125 10} {width_1000_ss_125 20} {width_2000_ss_125 40}}

tcltest::test bridge-2.3 {the runs that keep waves} -body {
    lmap run [bridge::runs] {expr {"save=1" in [lindex $run 3] ? [lindex $run 0] : [continue]}}
} -result {low_supply_ss_m40 low_supply_no_clock_ss_m40 stress_20k_tt_27 stress_200k_tt_27 stress_20k_ss_m40 stress_200k_ss_m40 trace_tt_27 trace_ss_m40}

tcltest::test bridge-2.4 {every step point runs each group of the step comparison} -body {
    set found {}
    foreach run [bridge::runs] {
        if {[string match *_500u_200k_ss_125 [lindex $run 0]]} {
            lappend found [lindex $run 0] [lindex $run 3]
        }
    }
    set found
} -result {step_500u_200k_ss_125 {ip=500u rl=200k} step_fine_500u_200k_ss_125 {ip=500u rl=200k max_step=0.1u} step_trap_500u_200k_ss_125 {ip=500u rl=200k gear=0} step_trap_fine_500u_200k_ss_125 {ip=500u rl=200k gear=0 max_step=0.1u} step_trap_1u_500u_200k_ss_125 {ip=500u rl=200k gear=0 trtol=7} step_gear_7_500u_200k_ss_125 {ip=500u rl=200k trtol=7} step_former_500u_200k_ss_125 {ip=500u rl=200k gear=0 trtol=7 max_step=5u}}

tcltest::test bridge-2.5 {every compared group is held to a fine group at a tenth of the bench's step} -body {
    set groups [dict create {*}$bridge::step_groups]
    lmap {group fine} $bridge::step_pairs {
        list [dict exists $groups $group] [dict get $groups $fine]
    }
} -result {{1 max_step=0.1u} {1 max_step=0.1u} {1 {gear=0 max_step=0.1u}} {1 {gear=0 max_step=0.1u}} {1 {gear=0 max_step=0.1u}}}

tcltest::test bridge-3.1 {Magic gives the junctions of the bridge's own 1000 um switch} -body {
    puts "bridge_study.test: working out the junctions in Magic"
    bridge::junctions 1000
} -result {fingers 40 ad 3.5 as 3.6813 pd 25.28 ps 26.5445}

tcltest::test bridge-3.2 {a width deck includes its copies, the other cells by path, and ends with the corner} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
} -body {
    set folder [bridge::prepare {bridge_test_width operate.sp ss_125 {rl=20k} 1 2000}]
    set deck [bridge::read_lines [file join $folder deck.sp]]
    set switch [lsearch -inline -regexp [bridge::read_lines [file join $folder mdde_bridge.spice]] ^XSA]
    set boot [lsearch -inline -regexp [bridge::read_lines [file join $folder flip_driver.spice]] ^XCB]
    set copies [lsearch -all -inline -glob $deck "*$folder/*"]
    set relative [lsearch -all -inline -glob $deck "*../cells/*"]
    file delete -force $folder
    list [string map [list $folder FOLDER] $copies] $relative [lrange $deck end-4 end] \
        [regexp {m=80 ad=3.5 as=3.5906 pd=25.28 ps=25.9122$} $switch] [regexp {m=40$} $boot]
} -cleanup {
    array set ::env $saved
} -result {{{.include FOLDER/flip_driver.spice} {.include FOLDER/mdde_bridge.spice}} {} {{.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss} {.temp 125} {.param vdd=4.5} {.param rl=20k} .end} 1 1}

tcltest::test bridge-3.3 {deck parameters come from the run first, then the bench} -body {
    set run {bridge_test_parameters operate.sp tt_27 {rl=10k cycles=3} 1 {}}
    list [bridge::parameter $run cycles] [bridge::parameter $run fp] \
        [format %.1e [bridge::parameter $run settle]] [bridge::parameter {x operate.sp tt_27 {} 1 {}} cycles]
} -result {3 200 5.0e-06 2}

# waves of one cycle from 0 to 1 s, one row of time, gate A, VP, gate B, VN,
# LX, LY and inductor current per point
proc bridge_test::waves {rows} {
    set names {time v(xbridge.ga) v(vp) v(xbridge.gb) v(vn) v(lx) v(ly) i(l.xinductor.lflip)}
    set waves [dict create]
    foreach name $names {
        dict set waves $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend waves $name $value
        }
    }
    return $waves
}

# lowest gate-source voltages of both switches and their point counts
proc bridge_test::lowest {rows} {
    set figures [bridge::flip_figures [bridge_test::waves $rows] 0.0 1.0]
    return [lmap figure {vgs_a_min_v vgs_a_points vgs_b_min_v vgs_b_points} {
        format %.3g [dict get $figures $figure]
    }]
}

tcltest::test bridge-4.1 {the lowest gate-source voltage of each switch, lower value first} -body {
    bridge_test::lowest {
        {0.1 4.2 0.0 0.0 5.0 0 0 -3e-3}
        {0.2 4.6 0.1 0.0 5.0 0 0 2e-3}
        {0.6 0.0 5.0 4.7 0.0 0 0 4e-3}
        {0.7 0.0 5.0 5.0 0.1 0 0 -2e-3}
        {1.0 0.0 5.0 0.0 5.0 0 0 0}
    }
} -result {4.2 2 4.7 2}

tcltest::test bridge-4.2 {the lowest gate-source voltage of each switch, lower value second} -body {
    bridge_test::lowest {
        {0.1 4.6 0.1 0.0 5.0 0 0 2e-3}
        {0.2 4.2 0.0 0.0 5.0 0 0 -3e-3}
        {0.6 0.0 5.0 5.0 0.1 0 0 -2e-3}
        {0.7 0.0 5.0 4.7 0.0 0 0 4e-3}
        {1.0 0.0 5.0 0.0 5.0 0 0 0}
    }
} -result {4.2 2 4.7 2}

tcltest::test bridge-4.3 {a point just past 1 mA counts, one just below it does not} -body {
    bridge_test::lowest {
        {0.1 4.6 0.0 0.0 5.0 0 0 2e-3}
        {0.2 1.0 0.0 0.0 5.0 0 0 -0.999e-3}
        {0.3 3.9 0.0 0.0 5.0 0 0 -1.001e-3}
        {0.6 0.0 5.0 0.5 0.0 0 0 0.999e-3}
        {0.7 0.0 5.0 3.8 0.0 0 0 1.001e-3}
        {1.0 0.0 5.0 0.0 5.0 0 0 0}
    }
} -result {3.9 2 3.8 1}

tcltest::test bridge-4.4 {points outside the cycle are left out, and the inductor pins are read over it} -body {
    set figures [bridge::flip_figures [bridge_test::waves {
        {0.5 0.0 0.0 0.0 0.0 0.3 0.2 0}
        {1.1 4.0 0.0 0.0 0.0 0.0 0.0 2e-3}
        {1.6 0.0 0.0 4.0 0.0 0.0 0.0 2e-3}
        {1.7 0.0 1.0 0.0 2.0 1.4 2.5 0}
        {2.5 0.0 0.0 0.0 0.0 9.0 9.0 9e-3}
    }] 1.0 2.0]
    lmap figure {vgs_a_min_v vgs_b_min_v lx_over_vp_cycle_v ly_over_vn_cycle_v} {
        format %.3g [dict get $figures $figure]
    }
} -result {4 4 0.4 0.5}

tcltest::test bridge-4.5 {a missing vector is an error} -body {
    bridge::flip_figures [dict remove [bridge_test::waves {{1.0 0 0 0 0 0 0 0}}] v(xbridge.gb)] 0.0 1.0
} -returnCodes error -result {bridge: no vector v(xbridge.gb)}

tcltest::test bridge-4.6 {a switch with no point above 1 mA is an error, not a zero} -body {
    bridge_test::lowest {
        {0.1 4.6 0.0 0.0 5.0 0 0 2e-3}
        {0.6 0.0 5.0 0.0 0.0 0 0 1e-3}
        {1.0 0.0 5.0 0.0 5.0 0 0 0}
    }
} -returnCodes error -result {bridge: switch B carries no more than 1.0 mA anywhere in its flip from 0.0 to 1.0 s}

tcltest::test bridge-4.7 {waves that end before the cycle does are an error} -body {
    bridge_test::lowest {
        {0.1 4.6 0.0 0.0 5.0 0 0 2e-3}
        {0.6 0.0 5.0 4.0 0.0 0 0 2e-3}
        {0.9 0.0 5.0 0.0 5.0 0 0 0}
    }
} -returnCodes error -result {bridge: the waves end at 0.9 s, before the cycle ends at 1.0 s}

tcltest::test bridge-4.8 {the highest inductor current of each flip is kept when no switch conducts} -body {
    set figures [bridge::peak_currents [bridge_test::waves {
        {0.1 0.0 0.0 0.0 0.0 0 0 -0.9e-3}
        {0.2 0.0 0.0 0.0 0.0 0 0 0.4e-3}
        {0.6 0.0 0.0 0.0 0.0 0 0 0.3e-3}
        {0.7 0.0 0.0 0.0 0.0 0 0 -0.5e-3}
        {1.2 0.0 0.0 0.0 0.0 0 0 5e-3}
    }] 0.0 1.0]
    lmap figure {current_a_peak_ma current_b_peak_ma} {format %.2f [dict get $figures $figure]}
} -result {0.90 0.50}

tcltest::test bridge-4.9 {VRECT is read at the start and the end} -body {
    bridge::supply_figures {time {0 1 2} v(vrect) {1.3 1.2 1.25}}
} -result {vrect_start_v 1.3 vrect_end_v 1.25}

# write a binary raw file by hand
#
# Each row holds one point of every vector. The options replace the flags and
# the point count of the header, and cut bytes off the end of the data.
proc bridge_test::raw {name names rows args} {
    variable folder
    set options [dict merge [dict create flags real points [llength $rows] cut 0] $args]
    file mkdir $folder
    set path [file join $folder $name]
    set header [list "Title: * hand-made" "Plotname: Transient Analysis" \
        "Flags: [dict get $options flags]" "No. Variables: [llength $names]" \
        "No. Points: [dict get $options points]" Variables:]
    set index 0
    foreach vector $names {
        lappend header "\t$index\t$vector\t[expr {$index ? "voltage" : "time"}]"
        incr index
    }
    lappend header Binary:
    set data [binary format q* [concat {*}$rows]]
    set channel [open $path wb]
    puts -nonewline $channel "[join $header \n]\n[string range $data 0 end-[dict get $options cut]]"
    close $channel
    return $path
}

set bridge_test::rows {{0.0 1.3 0.0} {1e-6 1.29 -2e-3} {2e-6 1.31 5e-3}}

tcltest::test bridge-5.1 {a hand-made raw file is read back} -body {
    set path [bridge_test::raw good.raw {time v(vrect) i(l.xinductor.lflip)} $bridge_test::rows]
    bridge::read_raw $path {i(l.xinductor.lflip) v(vrect)}
} -result {i(l.xinductor.lflip) {0.0 -0.002 0.005} v(vrect) {1.3 1.29 1.31}}

tcltest::test bridge-5.2 {a missing vector is an error} -body {
    set path [bridge_test::raw good.raw {time v(vrect) i(l.xinductor.lflip)} $bridge_test::rows]
    bridge::read_raw $path {v(vrect) v(xbridge.ga)}
} -returnCodes error -match glob -result {bridge: */good.raw has no vector v(xbridge.ga)}

tcltest::test bridge-5.3 {a missing raw file is an error} -body {
    bridge::read_raw [file join $bridge_test::folder absent.raw] {v(vrect)}
} -returnCodes error -match glob -result {bridge: no raw file */absent.raw}

tcltest::test bridge-5.4 {a garbled point count is an error} -body {
    set path [bridge_test::raw garbled.raw {time v(vrect) i(l.xinductor.lflip)} $bridge_test::rows points 3x]
    bridge::read_raw $path {v(vrect)}
} -returnCodes error -match glob -result {bridge: */garbled.raw has a garbled header (variables "3", points "3x")}

tcltest::test bridge-5.5 {a short data block is an error} -body {
    set path [bridge_test::raw short.raw {time v(vrect) i(l.xinductor.lflip)} $bridge_test::rows cut 8]
    bridge::read_raw $path {v(vrect)}
} -returnCodes error -match glob -result {bridge: */short.raw holds 64 bytes of data, not the 72 of 3 variables at 3 points}

tcltest::test bridge-5.6 {complex data is an error} -body {
    set path [bridge_test::raw complex.raw {time v(vrect) i(l.xinductor.lflip)} $bridge_test::rows flags complex]
    bridge::read_raw $path {v(vrect)}
} -returnCodes error -match glob -result {bridge: */complex.raw holds "complex" data, not real}

tcltest::test bridge-5.7 {a text file with no binary data is an error} -body {
    file mkdir $bridge_test::folder
    set path [file join $bridge_test::folder text.raw]
    bridge::write_lines $path {"Title: * text" "No. Variables: 1" "No. Points: 1" Variables: "\t0\ttime\ttime" Values: " 0\t0.0"}
    bridge::read_raw $path {time}
} -returnCodes error -match glob -result {bridge: */text.raw has no binary data}

tcltest::test bridge-5.8 {an ngspice raw file of three elements gives the inductor current that ngspice measures} -body {
    file mkdir $bridge_test::folder
    set raw [file join $bridge_test::folder tiny.raw]
    set deck [file join $bridge_test::folder tiny.sp]
    bridge::write_lines $deck [list "* inductor through a resistor" "V1 a 0 pwl(0 0 1u 1)" \
        "R1 a b 1k" "L1 b 0 1m" .control "tran 0.1u 5u" "write $raw" \
        "meas tran ilast find i(l1) at=5u" .endc .end]
    puts "bridge_study.test: running ngspice on a resistor and an inductor"
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp {ilast\s*=\s*(\S+)} $output -> measured]} {
        error "ngspice measured no current: $output"
    }
    set current [lindex [dict get [bridge::read_raw $raw {i(l1)}] i(l1)] end]
    list [format %.4e $current] [expr {abs($current - $measured) <= 1e-6 * abs($measured)}]
} -result {9.8845e-04 1}

tcltest::test bridge-5.9 {a run whose raw file is missing records a problem and no figure} -body {
    set name bridge_test_trace
    set folder [file join $bridge_test::root build bridge_study $name]
    file delete -force $folder
    file mkdir $folder
    bridge::write_lines [file join $folder figures.txt] {{seconds = 1.0}}
    set done [bridge::trace [list $name operate.sp tt_27 {rl=20k save=1} 1 {}]]
    set lines [bridge::read_lines [file join $folder figures.txt]]
    file delete -force $folder
    list $done [llength $lines] [string match "problem: bridge: no raw file */$name/waves.raw" [lindex $lines end]]
} -result {0 2 1}

tcltest::test bridge-6.1 {a difference just inside its tolerance is within, one just past it is a miss} -body {
    lmap row [bridge::step_rows {vrect_v 4.8099 vf1_v 2.9201} {vrect_v 4.80 vf1_v 2.90} {vrect_v 0.01 vf1_v 0.02}] {
        list [lindex $row 0] [format %.4f [lindex $row 3]] [lindex $row 5]
    }
} -result {{vrect_v 0.0099 within} {vf1_v 0.0201 miss}}

tcltest::test bridge-6.2 {a difference counts in both senses} -body {
    lmap row [bridge::step_rows {sense_supply_cycle_1 4.0} {sense_supply_cycle_1 5.1} {sense_supply_cycle_1 1}] {
        lindex $row 5
    }
} -result miss

tcltest::test bridge-6.3 {a figure missing from either run is a miss, never a pass} -body {
    lmap row [bridge::step_rows {mdde_drop_mv 49.7 vf2_v {not measured}} {mdde_drop_mv 49.7} \
        {mdde_drop_mv 1 vf2_v 0.02 vrect_v 0.01}] {lindex $row 5}
} -result {within {not measured} {not measured}}

tcltest::test bridge-6.4 {the largest |Vgs| and |Vgd| are picked with their devices, larger value second} -body {
    bridge::stress_figures {devices {
        {name x.a vgs 5.10 vgs_time 1e-3 vgd 4.00 vgd_time 2e-3}
        {name x.b vgs 5.11 vgs_time 3e-3 vgd 4.01 vgd_time 4e-3}}}
} -result {vgs_max_v 5.11 vgs_max_device x.b vgs_max_time_s 3e-3 vgd_max_v 4.01 vgd_max_device x.b vgd_max_time_s 4e-3}

tcltest::test bridge-6.5 {the largest |Vgs| and |Vgd| are picked with their devices, larger value first} -body {
    bridge::stress_figures {devices {
        {name x.a vgs 5.11 vgs_time 1e-3 vgd 4.00 vgd_time 2e-3}
        {name x.b vgs 5.10 vgs_time 3e-3 vgd 4.01 vgd_time 4e-3}}}
} -result {vgs_max_v 5.11 vgs_max_device x.a vgs_max_time_s 1e-3 vgd_max_v 4.01 vgd_max_device x.b vgd_max_time_s 4e-3}

tcltest::test bridge-6.6 {a scan with no device is an error} -body {
    bridge::stress_figures {devices {}}
} -returnCodes error -result {bridge: the stress scan holds no device}

tcltest::test bridge-6.7 {a stress run whose waves are missing records a problem and no figure} -body {
    set name bridge_test_stress
    set folder [file join $bridge_test::root build bridge_study $name]
    file delete -force $folder
    file mkdir $folder
    bridge::write_lines [file join $folder figures.txt] {{seconds = 1.0}}
    set done [bridge::stress [list $name operate.sp tt_27 {rl=20k save=1} 1 {}]]
    set lines [bridge::read_lines [file join $folder figures.txt]]
    file delete -force $folder
    list $done [llength $lines] [string match "problem: *" [lindex $lines end]]
} -result {0 2 1}

file delete -force $bridge_test::folder
tcltest::cleanupTests
