# Oxide stress scan tests

package require tcltest

namespace eval stress_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases stress_scan]
    variable folder [file join [tcltest::temporaryDirectory] stress_scan]
    variable vectors {time v(da) v(ga) v(sa) v(db) v(gb)}

    # XA reaches |Vgs| = 5 V at 1 us and XB |Vgd| = 5.001 V at 2 us, then XA
    # reaches |Vgs| = 7 V at 3 us for the window
    variable gate_drain_wins {
        {0.0  0 0     0 0     0}
        {1e-6 5 5     0 0     0}
        {2e-6 0 0     0 4.001 -1}
        {3e-6 0 7     0 0     0}
    }

    # XA reaches |Vgs| = 5.001 V at 1 us and XB |Vgd| = 5 V at 2 us
    variable gate_source_wins {
        {0.0  0 0     0 0 0}
        {1e-6 5 5.001 0 0 0}
        {2e-6 0 0     0 4 -1}
    }
}
source [file join $stress_test::root scripts stress_scan.tcl]

# write a binary raw file by hand
#
# Each row holds one point of every vector. The options replace the point
# count of the header and cut bytes off the end of the data.
proc stress_test::raw {name names rows args} {
    variable folder
    set options [dict merge [dict create points [llength $rows] cut 0] $args]
    file mkdir $folder
    set path [file join $folder $name]
    set header [list "Title: * hand-made" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [dict get $options points]" Variables:]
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

# write a deck into the test folder
proc stress_test::deck {name lines} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# copy the two-device case with some of its text mapped
proc stress_test::pair_with {map {added {}}} {
    variable cases
    set channel [open [file join $cases pair.sp]]
    set text [string map $map [read $channel]]
    close $channel
    set lines [split [string trimright $text \n] \n]
    return [stress_test::deck pair.sp [linsert $lines end-1 {*}$added]]
}

# name, pair, figure and time of each device, worst first
proc stress_test::ranking {result} {
    lmap device [dict get $result devices] {
        list [dict get $device name] [dict get $device worst_pair] \
            [format %.4f [dict get $device worst]] [format %.3g [dict get $device worst_time]]
    }
}

# flattened name and drain, gate and source nets of each device
proc stress_test::connections {devices} {
    lmap device $devices {
        list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source]
    }
}

# netlist reading

tcltest::test stress-1.1 {nested subcircuits map their ports to the nets of each level} -body {
    puts "stress_scan.test: flattening the nested case"
    stress_test::connections [stress::devices [stress::read_netlist [file join $stress_test::cases nested.sp]]]
} -result {{xbuf.x1.xp xbuf.n1 in vdd} {xbuf.x1.xn xbuf.n1 in 0} {xbuf.x2.xp mid xbuf.n1 vdd} {xbuf.x2.xn mid xbuf.n1 0} {xinv2.xp out mid vdd} {xinv2.xn out mid 0} {xn1 out in tail}}

tcltest::test stress-1.2 {a device keeps the card it comes from, after a continuation line} -body {
    set devices [stress::devices [stress::read_netlist [file join $stress_test::cases nested.sp]]]
    file tail [dict get [lindex $devices 1] where]
} -result {gates.spice:5}

tcltest::test stress-1.3 {the included file is read relative to the deck} -body {
    set netlist [stress::read_netlist [file join $stress_test::cases nested.sp]]
    list [lmap file [dict get $netlist files] {file tail $file}] [lsort [dict keys [dict get $netlist subckts]]]
} -result {{nested.sp gates.spice} {buffer inv nand2}}

tcltest::test stress-1.4 {a second, identical definition of a subcircuit is no conflict} -body {
    set deck [stress_test::deck twice.sp [list "* twice" \
        ".include [file join $stress_test::cases cells gates.spice]" \
        ".subckt inv a y vdd vss w=1" \
        "XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={2 * w} L=0.5" \
        "XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5" \
        ".ends" "X1 a y vdd 0 inv" .end]]
    set netlist [stress::read_netlist $deck]
    list [dict get $netlist conflicts] [llength [stress::devices $netlist]]
} -result {{} 2}

tcltest::test stress-1.5 {a second definition that differs is recorded and the first is used, as in ngspice} -body {
    set deck [stress_test::deck twice.sp [list "* twice" \
        ".include [file join $stress_test::cases cells gates.spice]" \
        ".subckt inv a y vdd vss" \
        "XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5" \
        "XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5" \
        "XE y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5" \
        ".ends" "X1 a y vdd 0 inv" .end]]
    set netlist [stress::read_netlist $deck]
    set places [lmap place [lindex [dict get $netlist conflicts inv] 0] {file tail $place}]
    list $places [stress_test::connections [stress::devices $netlist]]
} -result {{gates.spice:3 twice.sp:3} {{x1.xp y a vdd} {x1.xn y a 0}}}

tcltest::test stress-1.6 {a MOSFET card inside a subcircuit is a device} -body {
    set deck [stress_test::deck card.sp [list "* card" ".subckt cell a b" \
        "M1 a b 0 0 nmodel w=1 l=1" "R1 a b 1k" ".ends" "X1 p q cell" .end]]
    stress_test::connections [stress::devices [stress::read_netlist $deck]]
} -result {{x1.m1 p q 0}}

# worst device

tcltest::test stress-2.1 {a gate-drain figure 1 mV above a gate-source figure is the worst} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors [lrange $stress_test::gate_drain_wins 0 2]]
    stress_test::ranking [stress::scan [file join $stress_test::cases pair.sp] $raw]
} -result {{xb gd 5.0010 2e-06} {xa gs 5.0000 1e-06}}

tcltest::test stress-2.2 {a gate-source figure 1 mV above a gate-drain figure is the worst} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors $stress_test::gate_source_wins]
    stress_test::ranking [stress::scan [file join $stress_test::cases pair.sp] $raw]
} -result {{xa gs 5.0010 1e-06} {xb gd 5.0000 2e-06}}

tcltest::test stress-2.3 {a source on ground reads 0 V without a vector} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors $stress_test::gate_source_wins]
    set result [stress::scan [file join $stress_test::cases pair.sp] $raw]
    set device [lindex [dict get $result devices] 1]
    list [dict get $device name] [dict get $device source] [format %.4f [dict get $device vgs]]
} -result {xb 0 1.0000}

tcltest::test stress-2.4 {the expected device count passes} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors $stress_test::gate_source_wins]
    llength [dict get [stress::scan [file join $stress_test::cases pair.sp] $raw -devices 2] devices]
} -result 2

tcltest::test stress-2.5 {the report prints the figures and the worst devices} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors $stress_test::gate_source_wins]
    set result [stress::scan [file join $stress_test::cases pair.sp] $raw]
    set output [file join $stress_test::folder report.txt]
    set channel [open $output w]
    stress::report $result 1 $channel
    close $channel
    set lines [bridge::read_lines $output]
    list {*}[lrange $lines 0 3] [regexp {^\s+1\s+xa\s} [lindex $lines 5]] [llength $lines]
} -result {{oxide_stress_v = 5.001} {oxide_stress_device = xa} {oxide_stress_time_s = 1e-06} {stress: the 1 worst of 2 devices} 1 6}

# refusals

tcltest::test stress-3.1 {a terminal on a net without a vector is an error} -body {
    set raw [stress_test::raw pair.raw {time v(da) v(ga) v(db) v(gb)} \
        [lmap row $stress_test::gate_source_wins {lreplace $row 3 3}]]
    stress::scan [file join $stress_test::cases pair.sp] $raw
} -returnCodes error -match glob -result {stress: */pair.raw has no vector for these device terminals: xa source on sa (*/pair.sp:2)}

tcltest::test stress-3.2 {a garbled point count is an error} -body {
    set raw [stress_test::raw garbled.raw $stress_test::vectors $stress_test::gate_source_wins points 3x]
    stress::scan [file join $stress_test::cases pair.sp] $raw
} -returnCodes error -match glob -result {bridge: */garbled.raw has a garbled header (variables "6", points "3x")}

tcltest::test stress-3.3 {a short data block is an error} -body {
    set raw [stress_test::raw short.raw $stress_test::vectors $stress_test::gate_source_wins cut 8]
    stress::scan [file join $stress_test::cases pair.sp] $raw
} -returnCodes error -match glob -result {bridge: */short.raw holds 136 bytes of data, not the 144 of 6 variables at 3 points}

tcltest::test stress-3.4 {a missing raw file is an error} -body {
    stress::scan [file join $stress_test::cases pair.sp] [file join $stress_test::folder absent.raw]
} -returnCodes error -match glob -result {bridge: no raw file */absent.raw}

tcltest::test stress-3.5 {a missing deck is an error} -body {
    stress::scan [file join $stress_test::folder absent.sp] [file join $stress_test::folder absent.raw]
} -returnCodes error -match glob -result {stress: no netlist file */absent.sp}

tcltest::test stress-3.6 {a missing include is an error} -body {
    stress::read_netlist [stress_test::pair_with {} {{.include absent.spice}}]
} -returnCodes error -match glob -result {stress: */absent.spice, included at */pair.sp:4, does not exist}

tcltest::test stress-3.7 {a device count other than the expected one is an error} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors $stress_test::gate_source_wins]
    stress::scan [file join $stress_test::cases pair.sp] $raw -devices 3
} -returnCodes error -match glob -result {stress: found 2 MOSFETs in */pair.sp, not the expected 3}

tcltest::test stress-3.8 {a netlist without a MOSFET is an error} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors $stress_test::gate_source_wins]
    set deck [stress_test::pair_with {sky130_fd_pr__nfet_g5v0d10v5 res sky130_fd_pr__pfet_g5v0d10v5 res XA RA XB RB}]
    stress::scan $deck $raw
} -returnCodes error -match glob -result {stress: */pair.sp holds no MOSFET}

tcltest::test stress-3.9 {a line that is no card is an error} -body {
    stress::read_netlist [stress_test::pair_with {} {{1XC da ga sa 0 nfet}}]
} -returnCodes error -match glob -result {stress: cannot read */pair.sp:4: 1XC da ga sa 0 nfet}

tcltest::test stress-3.10 {an unknown dot card is an error} -body {
    stress::read_netlist [stress_test::pair_with {} {{.if (mode == 1)}}]
} -returnCodes error -match glob -result {stress: cannot read */pair.sp:4, .if is not a card this scan knows: .if (mode == 1)}

tcltest::test stress-3.11 {a subcircuit without .ends is an error} -body {
    stress::read_netlist [stress_test::pair_with {} {{.subckt open a b}}]
} -returnCodes error -match glob -result {stress: subcircuit open of */pair.sp:4 has no .ends}

tcltest::test stress-3.12 {a call of an undefined subcircuit is an error} -body {
    stress::devices [stress::read_netlist [stress_test::pair_with {} {{X9 da ga somewhere}}]]
} -returnCodes error -match glob -result {stress: x9 of */pair.sp:4 calls somewhere, which no file of the netlist defines}

tcltest::test stress-3.13 {a call with the wrong node count is an error} -body {
    set deck [stress_test::deck count.sp [list "* count" \
        ".include [file join $stress_test::cases cells gates.spice]" "X1 a y vdd inv" .end]]
    stress::devices [stress::read_netlist $deck]
} -returnCodes error -match glob -result {stress: x1 of */count.sp:3 gives 3 nodes to inv, which has 4 ports}

tcltest::test stress-3.14 {a MOSFET of three nodes is an error} -body {
    stress::devices [stress::read_netlist [stress_test::pair_with {{db gb 0 0} {db gb 0}}]]
} -returnCodes error -match glob -result {stress: xb of */pair.sp:3 has 3 nodes, not the four of a MOSFET}

tcltest::test stress-3.15 {an unbalanced brace is an error} -body {
    stress::read_netlist [stress_test::pair_with {w=1 w=\{1}]
} -returnCodes error -match glob -result {stress: cannot read */pair.sp:2 (unbalanced quote or brace): *}

tcltest::test stress-3.16 {a point that is not a number is an error} -body {
    set rows [lreplace $stress_test::gate_source_wins 1 1 {1e-6 5 NaN 0 0 0}]
    set raw [stress_test::raw nan.raw $stress_test::vectors $rows]
    stress::scan [file join $stress_test::cases pair.sp] $raw
} -returnCodes error -match glob -result {stress: cannot scan xa: can't use non-numeric floating-point value*}

# time window

tcltest::test stress-4.1 {the whole run takes the late peak} -body {
    set raw [stress_test::raw window.raw $stress_test::vectors $stress_test::gate_drain_wins]
    lindex [stress_test::ranking [stress::scan [file join $stress_test::cases pair.sp] $raw]] 0
} -result {xa gs 7.0000 3e-06}

tcltest::test stress-4.2 {a window that ends before the late peak leaves it out} -body {
    set raw [stress_test::raw window.raw $stress_test::vectors $stress_test::gate_drain_wins]
    stress_test::ranking [stress::scan [file join $stress_test::cases pair.sp] $raw -to 2.5e-6]
} -result {{xb gd 5.0010 2e-06} {xa gs 5.0000 1e-06}}

tcltest::test stress-4.3 {a window that starts after the early peaks holds only the late one} -body {
    set raw [stress_test::raw window.raw $stress_test::vectors $stress_test::gate_drain_wins]
    stress_test::ranking [stress::scan [file join $stress_test::cases pair.sp] $raw -from 1.5e-6]
} -result {{xa gs 7.0000 3e-06} {xb gd 5.0010 2e-06}}

tcltest::test stress-4.4 {a window between two points is an error} -body {
    set raw [stress_test::raw window.raw $stress_test::vectors $stress_test::gate_drain_wins]
    stress::scan [file join $stress_test::cases pair.sp] $raw -from 2.2e-6 -to 2.8e-6
} -returnCodes error -result {stress: the window from 2.2e-6 s to 2.8e-6 s holds no point of the run}

tcltest::test stress-4.5 {a window past the end of the run is an error} -body {
    set raw [stress_test::raw window.raw $stress_test::vectors $stress_test::gate_drain_wins]
    stress::scan [file join $stress_test::cases pair.sp] $raw -to 4e-6
} -returnCodes error -result {stress: the window from 0.0 s to 4e-6 s is not inside the run, which covers 0.0 s to 3e-6 s}

# hand probe

tcltest::test stress-5.1 {the scan gives the |Vgs| that ngspice measures on one device of a NAND gate} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so ngspice cannot load the models"
    }
    set raw [file join $stress_test::folder probe.raw]
    set deck [stress_test::deck probe.sp [list "* stress scan hand probe" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".include [file join $stress_test::cases cells gates.spice]" \
        "Vdd vdd 0 5" "Va a 0 pulse(0 5 1u 0.2u 0.2u 2u 5u)" "Vb b 0 pulse(0 5 2u 0.2u 0.2u 2u 5u)" \
        "Xnand a b y vdd 0 nand2" "Cy y 0 20f" \
        .control "tran 20n 10u" "write $raw" "let probe = abs(v(a) - v(xnand.m))" \
        "meas tran probe_max max probe" .endc .end]]
    puts "stress_scan.test: running ngspice on a NAND gate with the sky130 models"
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp {probe_max\s*=\s*(\S+)} $output -> measured]} {
        error "ngspice measured no probe: $output"
    }
    set result [stress::scan $deck $raw -devices 4]
    set device [lsearch -inline -index 1 [dict get $result devices] xnand.xna]
    set scanned [dict get $device vgs]
    puts "stress_scan.test: probe $measured V, scan $scanned V"
    list [dict get $device gate] [dict get $device source] [format %.3f $scanned] \
        [expr {abs($scanned - $measured) <= 1e-6 * abs($measured)}]
} -result {a xnand.m 5.024 1}

# command line

tcltest::test stress-6.1 {the command prints the figures} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors [lrange $stress_test::gate_drain_wins 0 2]]
    set output [exec tclsh [file join $stress_test::root scripts stress_scan.tcl] \
        -deck [file join $stress_test::cases pair.sp] -raw $raw -devices 2 -top 2]
    lsearch -all -inline -regexp [split $output \n] {^oxide_stress_}
} -result {{oxide_stress_v = 5.001} {oxide_stress_device = xb} {oxide_stress_time_s = 2e-06}}

tcltest::test stress-6.2 {the command fails with a message on a wrong device count} -body {
    set raw [stress_test::raw pair.raw $stress_test::vectors [lrange $stress_test::gate_drain_wins 0 2]]
    set code [catch {exec tclsh [file join $stress_test::root scripts stress_scan.tcl] \
        -deck [file join $stress_test::cases pair.sp] -raw $raw -devices 5 2>@1} output options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match "*stress: FAIL: stress: found 2 MOSFETs in */pair.sp, not the expected 5*" $output]
} -result {1 CHILDSTATUS 1 1}

file delete -force $stress_test::folder
tcltest::cleanupTests
