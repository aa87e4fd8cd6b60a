# Bench parameter tests

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# read a string property of a built cell
proc built_property {cell key} {
    global root
    set path [file join $root build mag $cell.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^string $key (.*)\$" $text -> value]} {
        error "$path has no property $key"
    }
    return $value
}

# read a default parameter of a deck in mA
proc deck_current_ma {deck name} {
    global root
    set channel [open [file join $root benches $deck]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param.*\\m$name=(\[0-9.\]+)m\\M" $text -> value]} {
        error "$deck sets no $name in mA"
    }
    return $value
}

# read a default parameter of a deck in uA
proc deck_current_ua {deck name} {
    global root
    set channel [open [file join $root benches $deck]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param.*\\m$name=(\[0-9.\]+)u\\M" $text -> value]} {
        error "$deck sets no $name in uA"
    }
    return $value
}

test benches-1.1 {the drop bench forces the NMOS switch's rated current} -body {
    expr {[deck_current_ma switch_drop.sp rated_n] == [built_property lieflip_psw_n_w40_f5_l0p5_i3 lieflip_rated_current_ma]}
} -result 1

test benches-1.2 {the drop bench forces the PMOS switch's rated current} -body {
    expr {[deck_current_ma switch_drop.sp rated_p] == [built_property lieflip_psw_p_w80_f10_l0p5_i2_m3 lieflip_rated_current_ma]}
} -result 1

test benches-1.3 {the diode bench forces the NMOS diode's rated current} -body {
    expr {[deck_current_ma diode_vf.sp rated] == [built_property lieflip_dmos_n_w20_n4_l0p5_i0p6 lieflip_rated_current_ma]}
} -result 1

test benches-1.4 {the diode bench forces the PMOS diode's rated current} -body {
    expr {[deck_current_ma diode_vf.sp rated] == [built_property lieflip_dmos_p_w60_n6_l0p5_i0p6 lieflip_rated_current_ma]}
} -result 1

test benches-1.5 {the element bench's peak current is the N-type main's rated current} -body {
    expr {[deck_current_ua element_dc.sp ip] / 1000.0 == [built_property lieflip_psw_n_w20_f5_l0p5_i0p6 lieflip_rated_current_ma]}
} -result 1

test benches-1.6 {the element bench's peak current is the P-type main's rated current} -body {
    expr {[deck_current_ua element_dc.sp ip] / 1000.0 == [built_property lieflip_psw_p_w60_f10_l0p5_i0p6 lieflip_rated_current_ma]}
} -result 1

test benches-2.1 {a parameter that the deck does not set is an error} -body {
    deck_current_ma switch_drop.sp rated_nokit
} -returnCodes error -result {switch_drop.sp sets no rated_nokit in mA}

test benches-2.2 {a current that the deck gives in another unit is an error} -body {
    deck_current_ua switch_drop.sp rated_n
} -returnCodes error -result {switch_drop.sp sets no rated_n in uA}

cleanupTests
