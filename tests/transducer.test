# Transducer script and model tests

package require tcltest

namespace eval transducer_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file join $root scripts transducer.tcl]
    variable deck [file join $root benches transducer_check.sp]
    variable include [file join $root benches transducer.inc]

    # peak-output point of the rectifier paper (Section 3) with a 50 mV drop
    variable operating {--ip 600u --fp 200 --cp 110n --rp 1meg --vrect 3.36 --vd 0.05 --flip 0.728}
}

# run the script in tclsh
proc transducer_test::run {args} {
    variable script
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "transducer.test: tclsh would not run the script: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# one printed figure, or none
proc transducer_test::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return none
    }
    return $value
}

# a figure that must be there
proc transducer_test::required {output name} {
    set value [figure $output $name]
    if {$value eq "none"} {
        error "no $name in:\n$output"
    }
    return $value
}

# status and error message of a refused run
proc transducer_test::refusal {args} {
    lassign [run {*}$args] status output
    if {![regexp -line {^transducer: error: (.*)$} $output -> message]} {
        set message none
    }
    return [list $status $message]
}

# output power at the operating point with some options changed
proc transducer_test::pout {args} {
    variable operating
    set options [dict merge $operating $args]
    lassign [run pout {*}$options] status output
    if {$status != 0} {
        error "pout $options exited with $status:\n$output"
    }
    return [required $output pout_uw]
}

# direction of the power as one option goes from first to second
proc transducer_test::trend {option first second} {
    set change [expr {[pout $option $second] - [pout $option $first]}]
    set step [expr {[plain $second] - [plain $first]}]
    if {$change * $step > 0} {
        return rises
    } elseif {$change * $step < 0} {
        return falls
    }
    return flat
}

# plain number of a test input
proc transducer_test::plain {text} {
    if {![string is double -strict $text]} {
        error "test input $text is not a plain number"
    }
    return $text
}

# relative closeness
proc transducer_test::near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# run a deck in ngspice
proc transducer_test::ngspice {path} {
    puts "transducer.test: running [file tail $path] in ngspice"
    if {[catch {exec ngspice -b $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice would not run: $output"
        }
        error "ngspice exited with [lindex $code 2]:\n[join [lrange [split $output \n] end-9 end] \n]"
    }
    return $output
}

# open-circuit deck with later parameter lines, as sign-off appends them
proc transducer_test::overridden_deck {parameters} {
    variable deck
    variable include
    set channel [open $deck]
    set text [read $channel]
    close $channel
    regsub -line {^\.include transducer\.inc$} $text ".include $include" text
    regsub -line {^\.end$} $text "$parameters\n.end" text
    return [tcltest::makeFile $text transducer_override.sp]
}

# open-circuit amplitude
tcltest::test transducer-1.1 {Vp is 4.34 V at 600 uA} -body {
    lassign [transducer_test::run vp --ip 600u --fp 200 --cp 110n] status output
    list $status [format %.2f [transducer_test::required $output vp_v]]
} -result {0 4.34}

tcltest::test transducer-1.2 {Vp is 2.89 V at 400 uA} -body {
    lassign [transducer_test::run vp --ip 400u --fp 200 --cp 110n] status output
    list $status [format %.2f [transducer_test::required $output vp_v]]
} -result {0 2.89}

tcltest::test transducer-1.3 {SPICE suffixes and plain numbers give the same Vp} -body {
    lassign [transducer_test::run vp --ip 0.0006 --fp 0.2k --cp 1.1e-7] status output
    list $status [transducer_test::required $output vp_v]
} -result {0 4.341}

# maximum input power, 2 x 110 nF x 200 Hz x 4.3406^2 = 829.0 uW
tcltest::test transducer-2.1 {2 Cp fp Vp^2 is about 829 uW at 600 uA} -body {
    lassign [transducer_test::run pin --ip 600u --fp 200 --cp 110n] status output
    set power [transducer_test::required $output pin_max_uw]
    list $status [expr {abs($power - 829.0) <= 0.5}]
} -result {0 1}

# equation 12 by hand at 600 uA, 200 Hz, 110 nF, 1 Mohm, VRECT 3.36 V, VD 50 mV, flip 0.728
#
# Vp = 4.34059 V and omega = 1256.637 rad/s.
# cos(omega t2) = (4.34059 - 6.72 - 0.1 + 4.89216) / 4.34059 = 0.555858, so omega t2 = 0.981402
# and t2 = 780.97 us against t_pi = 2500 us.
# Qtotal = 2 x 4.34059 x 110 nF = 954.930 nC
# QCp = (3.36 + 0.1 - 3.36 x 0.456) x 110 nF = 212.062 nC
# QRp1 = 4.34059 / 1.256637e9 x (0.981402 - 0.831278) - 3.36 x 0.456 x 0.981402 / 1.256637e9
#      = 0.51855 - 1.19658 = -0.67803 nC
# QRp2 = 3.46 / 1e6 x (2500 - 780.97) us = 5.94784 nC
tcltest::test transducer-3.1 {equation 12 matches the hand evaluation} -body {
    lassign [transducer_test::run pout {*}$transducer_test::operating] status output
    set hand [expr {2 * 200 * 3.36 * (954.930 - 212.062 - (-0.67803) - 5.94784) * 1e-3}]
    list $status [format %.1f $hand] \
        [transducer_test::near [transducer_test::required $output pout_uw] $hand 1e-4] \
        [transducer_test::near [transducer_test::required $output t2_us] 780.97 1e-3] \
        [transducer_test::near [transducer_test::required $output q_cp_nc] 212.062 1e-3] \
        [transducer_test::near [transducer_test::required $output q_rp1_nc] -0.67803 1e-3] \
        [transducer_test::near [transducer_test::required $output q_rp2_nc] 5.94784 1e-3]
} -result {0 991.3 1 1 1 1 1}

# Vf = 1.53 V at 3.36 V gives (1.53 + 3.36) / 6.72 = 0.7277 by equation 1
tcltest::test transducer-3.2 {the flipped voltage gives the flip efficiency of equation 1} -body {
    lassign [transducer_test::run pout --ip 600u --fp 200 --cp 110n --vrect 3.36 --vd 0.05 \
        --vf 1.53] status output
    list $status [transducer_test::required $output flip_efficiency]
} -result {0 0.7277}

# trends of equation 12
tcltest::test transducer-4.1 {a larger VD gives less power} -body {
    transducer_test::trend --vd 0.05 0.3
} -result falls

tcltest::test transducer-4.2 {a smaller VD gives more power} -body {
    transducer_test::trend --vd 0.3 0.05
} -result falls

tcltest::test transducer-4.3 {a larger flip efficiency gives more power} -body {
    transducer_test::trend --flip 0.6 0.8
} -result rises

tcltest::test transducer-4.4 {a smaller flip efficiency gives less power} -body {
    transducer_test::trend --flip 0.8 0.6
} -result rises

# inputs the script must refuse
tcltest::test transducer-5.1 {zero capacitance is refused} -body {
    transducer_test::refusal vp --ip 600u --fp 200 --cp 0
} -result {1 {--cp must be above zero, not 0}}

tcltest::test transducer-5.2 {negative capacitance is refused} -body {
    transducer_test::refusal pout --ip 600u --fp 200 --cp -110n --vrect 3.36 --vd 0.05 --flip 0.728
} -result {1 {--cp must be above zero, not -1.1e-07}}

tcltest::test transducer-5.3 {zero frequency is refused} -body {
    transducer_test::refusal vp --ip 600u --fp 0 --cp 110n
} -result {1 {--fp must be above zero, not 0}}

tcltest::test transducer-5.4 {a missing option is refused} -body {
    transducer_test::refusal vp --ip 600u --fp 200
} -result {1 {missing --cp}}

tcltest::test transducer-5.5 {an option without its value is refused} -body {
    transducer_test::refusal pout --ip 600u --fp 200 --cp 110n --vrect 3.36 --flip 0.728 --vd
} -result {1 {--vd needs a value}}

tcltest::test transducer-5.6 {a number with two points is refused} -body {
    transducer_test::refusal vp --ip 1.2.3 --fp 200 --cp 110n
} -result {1 {--ip: garbled number '1.2.3'}}

tcltest::test transducer-5.7 {a word in place of a number is refused} -body {
    transducer_test::refusal vp --ip 600u --fp abc --cp 110n
} -result {1 {--fp: garbled number 'abc'}}

tcltest::test transducer-5.8 {an unknown suffix is refused} -body {
    transducer_test::refusal vp --ip 600u --fp 200 --cp 5x
} -result {1 {--cp: garbled number '5x'}}

tcltest::test transducer-5.9 {an unknown option is refused} -body {
    transducer_test::refusal vp --ip 600u --fp 200 --cap 110n
} -result {1 {unknown option '--cap' for vp}}

tcltest::test transducer-5.10 {a flip efficiency of 1.5 is refused} -body {
    transducer_test::refusal pout {*}[dict merge $transducer_test::operating {--flip 1.5}]
} -result {1 {flip efficiency 1.5 lies outside 0 to 1}}

tcltest::test transducer-5.11 {a flipped voltage above VRECT is refused} -body {
    transducer_test::refusal pout --ip 600u --fp 200 --cp 110n --vrect 3.36 --vd 0.05 --vf 4
} -result {1 {flip efficiency 1.09524 lies outside 0 to 1}}

tcltest::test transducer-5.12 {a source too weak to reach VRECT is refused} -body {
    transducer_test::refusal pout {*}[dict merge $transducer_test::operating {--ip 20u}]
} -result {1 {Cp must swing 1.928 V from Vf to VRECT + 2 VD, more than 2 Vp = 0.2894 V, so the bridge never conducts}}

# the open-circuit deck in ngspice against the script
tcltest::test transducer-6.1 {the simulated open-circuit amplitude is within 1% of Vp} -body {
    set output [transducer_test::ngspice $transducer_test::deck]
    set simulated [transducer_test::required $output vp_open_v]
    lassign [transducer_test::run vp --ip 600u --fp 200 --cp 110n] status script
    set computed [transducer_test::required $script vp_v]
    puts "transducer.test: vp_open_v = $simulated V, script vp_v = $computed V"
    list $status [transducer_test::near $simulated $computed 0.01]
} -result {0 1}

tcltest::test transducer-6.2 {parameter lines after the deck override the defaults} -body {
    set path [transducer_test::overridden_deck ".param ip=400u fp=100 cp=220n"]
    set simulated [transducer_test::required [transducer_test::ngspice $path] vp_open_v]
    lassign [transducer_test::run vp --ip 400u --fp 100 --cp 220n] status script
    set computed [transducer_test::required $script vp_v]
    puts "transducer.test: overridden vp_open_v = $simulated V, script vp_v = $computed V"
    list $status [transducer_test::near $simulated $computed 0.01]
} -result {0 1}

tcltest::cleanupTests
