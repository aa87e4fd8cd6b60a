#!/usr/bin/env tclsh
# Transducer power estimates

package require Tcl 8.6
package provide transducer 1.0

namespace eval transducer {
    namespace export number open_voltage input_power flip_efficiency output_power
    variable pi [expr {acos(-1)}]

    # Table 2 of the rectifier paper
    variable default_rp 1e6

    variable options {
        vp   {ip fp cp}
        pin  {ip fp cp}
        pout {ip fp cp rp vrect vd flip vf}
    }
}

# read a number with an optional SPICE suffix
proc transducer::number {text name} {
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumk])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "--$name: garbled number '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} \
        [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}

# refuse a value at or below zero
proc transducer::require_positive {name value} {
    if {$value <= 0} {
        error "--$name must be above zero, not [format %g $value]"
    }
}

# open-circuit amplitude, Ip / (2 pi fp Cp)
proc transducer::open_voltage {ip fp cp} {
    variable pi
    foreach name {ip fp cp} {
        require_positive $name [set $name]
    }
    return [expr {$ip / (2.0 * $pi * $fp * $cp)}]
}

# maximum input power, 2 Cp fp Vp^2
proc transducer::input_power {ip fp cp} {
    set vp [open_voltage $ip $fp $cp]
    return [expr {2.0 * $cp * $fp * $vp * $vp}]
}

# flip efficiency from the flipped voltage, equation 1
proc transducer::flip_efficiency {vf vrect} {
    require_positive vrect $vrect
    return [expr {($vf + $vrect) / (2.0 * $vrect)}]
}

# output power and its charge terms, equations 2 to 12
#
# Equation 6 is kept as printed even though its sign of Vf differs from that of
# equation 9. The result is a dict of the terms in SI units.
proc transducer::output_power {ip fp cp rp vrect vd flip} {
    variable pi
    set vp [open_voltage $ip $fp $cp]
    require_positive rp $rp
    require_positive vrect $vrect
    if {$vd < 0} {
        error "--vd must not be negative, not [format %g $vd]"
    }
    if {$flip < 0 || $flip > 1} {
        error "flip efficiency [format %g $flip] lies outside 0 to 1"
    }

    # find the end of the Cp charging interval, equation 9
    set omega [expr {2.0 * $pi * $fp}]
    set cosine [expr {($vp - 2.0*$vrect - 2.0*$vd + $vrect*2.0*$flip) / $vp}]
    if {$cosine < -1.0} {
        set swing [expr {2.0*$vrect*(1.0 - $flip) + 2.0*$vd}]
        error [format "Cp must swing %.4g V from Vf to VRECT + 2 VD, more than 2 Vp = %.4g V,\
            so the bridge never conducts" $swing [expr {2.0 * $vp}]]
    }
    set angle [expr {acos($cosine)}]
    set t2 [expr {$angle / $omega}]
    set tpi [expr {$pi / $omega}]

    # sum the charges of one half cycle
    set q_total [expr {2.0 * $vp * $cp}]
    set q_cp [expr {($vrect + 2.0*$vd - $vrect*(2.0*$flip - 1.0)) * $cp}]
    set q_rp1 [expr {$vp / ($omega*$rp) * ($angle - sin($angle))
        - $vrect / ($omega*$rp) * (2.0*$flip - 1.0) * $angle}]
    set q_rp2 [expr {($vrect + 2.0*$vd) / $rp * ($tpi - $t2)}]
    set pout [expr {2.0 * $fp * $vrect * ($q_total - $q_cp - $q_rp1 - $q_rp2)}]

    return [dict create vp $vp t2 $t2 q_total $q_total q_cp $q_cp \
        q_rp1 $q_rp1 q_rp2 $q_rp2 pout $pout]
}

# usage text
proc transducer::usage {} {
    return "usage: tclsh transducer.tcl vp|pin --ip I --fp F --cp C
       tclsh transducer.tcl pout --ip I --fp F --cp C \[--rp R\] --vrect V --vd V (--flip E | --vf V)"
}

# read the options of one command
proc transducer::parse {command words} {
    variable options
    set known [dict get $options $command]
    set values [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {![string match --* $word]} {
            error "unexpected argument '$word'"
        }
        if {![regexp {^--([a-z]+)$} $word -> name] || $name ni $known} {
            error "unknown option '$word' for $command"
        }
        if {[dict exists $values $name]} {
            error "--$name is given twice"
        }
        if {[llength $words] == 0} {
            error "--$name needs a value"
        }
        set words [lassign $words text]
        dict set values $name [list $text [number $text $name]]
    }
    return $values
}

# one given value
proc transducer::value {values name} {
    if {![dict exists $values $name]} {
        error "missing --$name"
    }
    return [lindex [dict get $values $name] 1]
}

# line of the inputs as given
proc transducer::inputs {command values} {
    set parts {}
    dict for {name pair} $values {
        lappend parts "$name [lindex $pair 0]"
    }
    return "transducer: $command with [join $parts {, }]"
}

# print name = value
proc transducer::report {name value} {
    puts [format "%s = %.4g" $name $value]
}

# command-line entry
proc transducer::main {arguments} {
    variable options
    variable default_rp
    set arguments [lassign $arguments command]
    if {$command in {help -h --help}} {
        puts [usage]
        return 0
    }
    if {$command eq ""} {
        error "no command given\n[usage]"
    }
    if {![dict exists $options $command]} {
        error "unknown command '$command' (vp, pin or pout)"
    }
    set values [parse $command $arguments]
    foreach name {ip fp cp} {
        set $name [value $values $name]
    }

    # open-circuit amplitude and input power
    if {$command in {vp pin}} {
        set vp [open_voltage $ip $fp $cp]
        puts [inputs $command $values]
        report vp_v $vp
        if {$command eq "pin"} {
            report pin_max_uw [expr {[input_power $ip $fp $cp] * 1e6}]
        }
        return 0
    }

    # output power, with Rp from Table 2 unless given
    if {![dict exists $values rp]} {
        dict set values rp [list "1meg (default)" $default_rp]
    }
    set rp [value $values rp]
    set vrect [value $values vrect]
    set vd [value $values vd]
    if {[dict exists $values flip] && [dict exists $values vf]} {
        error "give --flip or --vf, not both"
    }
    if {[dict exists $values vf]} {
        set flip [flip_efficiency [value $values vf] $vrect]
    } else {
        set flip [value $values flip]
    }
    set terms [output_power $ip $fp $cp $rp $vrect $vd $flip]
    puts [inputs $command $values]
    report vp_v [dict get $terms vp]
    report pin_max_uw [expr {[input_power $ip $fp $cp] * 1e6}]
    report flip_efficiency $flip
    report t2_us [expr {[dict get $terms t2] * 1e6}]
    foreach name {q_total q_cp q_rp1 q_rp2} {
        report ${name}_nc [expr {[dict get $terms $name] * 1e9}]
    }
    report pout_uw [expr {[dict get $terms pout] * 1e6}]
    return 0
}

# run only when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {transducer::main $argv} status]} {
        puts stderr "transducer: error: $status"
        exit 1
    }
    exit $status
}
