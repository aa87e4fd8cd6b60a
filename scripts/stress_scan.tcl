# Oxide stress scan

if {[info commands ::bridge::read_raw] eq ""} {
    source [file join [file dirname [file normalize [info script]]] bridge_study.tcl]
}

namespace eval stress {
    # subcircuit names that are MOSFETs, matched in lower case
    variable mosfet_pattern {^sky130_fd_pr__([a-z0-9]+_)?[np]fet_}

    # dot cards that hold no connectivity
    variable ignored {
        .param .model .option .options .opt .temp .csparam .ic .nodeset .func
        .tran .op .dc .ac .noise .tf .sens .pz .disto .four .meas .measure
        .save .print .plot .probe .width .title
    }
}

# split a netlist file into logical lines
#
# Returns a list of {file line text} with comments removed and continuation
# lines joined to the line they continue.
proc stress::logical_lines {path} {
    set channel [open $path r]
    set physical [split [read $channel] \n]
    close $channel

    set logical {}
    set number 0
    foreach text $physical {
        incr number
        set text [string trim [string map {\r ""} $text]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        regsub {;.*$} $text "" text
        regsub {\s\$.*$} $text "" text
        set text [string trim $text]
        if {[string index $text 0] eq "+"} {
            if {![llength $logical]} {
                error "stress: $path:$number continues no line"
            }
            set last [lindex $logical end]
            lset logical end 2 "[lindex $last 2] [string trim [string range $text 1 end]]"
            continue
        }
        if {$text ne ""} {
            lappend logical [list $path $number $text]
        }
    }
    return $logical
}

# split a logical line into tokens, keeping braces and quotes whole
proc stress::tokens {text} {
    regsub -all {\s*=\s*} $text = text
    set tokens {}
    set token ""
    set depth 0
    set quote ""
    foreach char [split $text ""] {
        if {$quote ne ""} {
            append token $char
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {' \"}} {
            append token $char
            set quote $char
        } elseif {$char eq "\{"} {
            append token $char
            incr depth
        } elseif {$char eq "\}"} {
            append token $char
            incr depth -1
        } elseif {[string is space $char] && $depth == 0} {
            if {$token ne ""} {
                lappend tokens $token
                set token ""
            }
        } else {
            append token $char
        }
    }
    if {$quote ne "" || $depth != 0} {
        error "unbalanced quote or brace"
    }
    if {$token ne ""} {
        lappend tokens $token
    }
    return $tokens
}

# names up to the first parameter of a card
proc stress::names_before_parameters {tokens} {
    set names {}
    foreach token $tokens {
        if {[string first = $token] >= 0 || [string tolower $token] eq "params:"} {
            break
        }
        lappend names [string tolower $token]
    }
    return $names
}

# read a deck and every file it includes
#
# Returns a dict of the subcircuits (ports, elements, where defined and a text
# for comparison), the top-level elements, the global nets, the files read
# and the subcircuits defined twice with different text.
proc stress::read_netlist {deck} {
    if {![file isfile $deck]} {
        error "stress: no netlist file $deck"
    }
    set state [dict create subckts {} top {} globals {} files {} conflicts {} \
        open "" body {} text {} stack {}]
    stress::read_file [file normalize $deck] "" 1 state
    if {[dict get $state open] ne ""} {
        lassign [dict get $state open] name where
        error "stress: subcircuit $name of $where has no .ends"
    }
    dict unset state open
    dict unset state body
    dict unset state text
    dict unset state stack
    return $state
}

# read one file, or one library section of it, into the parse state
proc stress::read_file {path section is_deck state_name} {
    variable ignored
    upvar 1 $state_name state

    if {$path in [dict get $state stack]} {
        error "stress: $path includes itself"
    }
    dict lappend state stack $path
    dict lappend state files $path
    set lines [stress::logical_lines $path]

    # drop the title line of the deck
    if {$is_deck && [llength $lines] && [lindex $lines 0 1] == 1} {
        set lines [lrange $lines 1 end]
    }

    # keep only the called library section, or skip every section
    set kept {}
    set inside [expr {$section eq ""}]
    set skipping 0
    set found 0
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [string tolower [lindex $entry 2]]]
        set card [lindex $words 0]
        if {$card eq ".endl"} {
            if {$section ne "" && $inside} {
                break
            }
            set skipping 0
            continue
        }
        if {$card eq ".lib" && [llength $words] == 2} {
            if {$section ne "" && [lindex $words 1] eq [string tolower $section]} {
                set inside 1
                set found 1
            } elseif {$section eq ""} {
                set skipping 1
            }
            continue
        }
        if {$inside && !$skipping} {
            lappend kept $entry
        }
    }
    if {$section ne "" && !$found} {
        error "stress: $path has no library section $section"
    }

    set control ""
    foreach entry $kept {
        lassign $entry file number text
        set where $file:$number

        # skip the control block
        set card [string tolower [lindex [split $text] 0]]
        if {$control ne ""} {
            if {$card eq ".endc"} {
                set control ""
            }
            continue
        }
        if {$card eq ".control"} {
            set control $where
            continue
        }
        if {$card eq ".end"} {
            break
        }

        # split only the cards whose words are read
        set tokens {}
        if {[regexp {^(\.inc|\.lib|\.subckt|\.global|x|m)} $card]
            && [catch {stress::tokens $text} tokens]} {
            error "stress: cannot read $where ($tokens): $text"
        }
        switch -regexp -- $card {
            {^\.inc(l|lude)?$} {
                if {[llength $tokens] != 2} {
                    error "stress: cannot read the include of $where: $text"
                }
                set included [stress::include_path $file [lindex $tokens 1]]
                if {![file isfile $included]} {
                    error "stress: $included, included at $where, does not exist"
                }
                stress::read_file $included "" 0 state
            }
            {^\.lib$} {
                if {[llength $tokens] != 3} {
                    error "stress: cannot read the library call of $where: $text"
                }
                set included [stress::include_path $file [lindex $tokens 1]]
                if {![file isfile $included]} {
                    error "stress: $included, called at $where, does not exist"
                }
                stress::read_file $included [lindex $tokens 2] 0 state
            }
            {^\.subckt$} {
                stress::open_subckt $tokens $where state
            }
            {^\.ends$} {
                stress::close_subckt $where state
            }
            {^\.global$} {
                foreach net [lrange $tokens 1 end] {
                    dict lappend state globals [string tolower $net]
                }
            }
            {^\.} {
                if {$card ni $ignored} {
                    error "stress: cannot read $where, $card is not a card this scan knows: $text"
                }
                stress::add_element {} $text state
            }
            {^x} {
                stress::add_element [stress::subckt_call $tokens $where] $text state
            }
            {^m} {
                stress::add_element [stress::mosfet_card $tokens $where] $text state
            }
            {^[a-z]} {
                stress::add_element {} $text state
            }
            default {
                error "stress: cannot read $where: $text"
            }
        }
    }
    if {$control ne ""} {
        error "stress: the control block of $control has no .endc"
    }
    dict set state stack [lrange [dict get $state stack] 0 end-1]
}

# resolve an include path against the including file
proc stress::include_path {file name} {
    set name [string trim $name {"'}]
    return [file normalize [file join [file dirname $file] $name]]
}

# begin a subcircuit definition
proc stress::open_subckt {tokens where state_name} {
    upvar 1 $state_name state
    if {[dict get $state open] ne ""} {
        lassign [dict get $state open] name opened
        error "stress: $where opens a subcircuit inside $name of $opened, which this scan does not read"
    }
    set names [stress::names_before_parameters [lrange $tokens 1 end]]
    if {![llength $names]} {
        error "stress: the .subckt card of $where names no subcircuit"
    }
    dict set state open [list [lindex $names 0] $where [lrange $names 1 end]]
    dict set state body {}
    dict set state text [list [lrange $names 1 end]]
}

# end a subcircuit definition and keep it, unless one of that name came first
#
# ngspice uses the first of two definitions of one name, so the scan does too,
# and a second definition that differs is recorded for the report.
proc stress::close_subckt {where state_name} {
    upvar 1 $state_name state
    if {[dict get $state open] eq ""} {
        error "stress: the .ends of $where closes no subcircuit"
    }
    lassign [dict get $state open] name opened ports
    set text [dict get $state text]
    if {[dict exists $state subckts $name]} {
        set first [dict get $state subckts $name]
        if {[dict get $first text] ne $text} {
            set conflicts [dict get $state conflicts]
            dict lappend conflicts $name [list [dict get $first where] $opened]
            dict set state conflicts $conflicts
        }
    } else {
        dict set state subckts $name [dict create ports $ports \
            elements [dict get $state body] where $opened text $text]
    }
    dict set state open ""
}

# add an element to the open subcircuit or to the top level
proc stress::add_element {element text state_name} {
    upvar 1 $state_name state
    regsub -all {\s*=\s*} [string tolower $text] = compare
    regsub -all {\s+} $compare " " compare
    if {[dict get $state open] ne ""} {
        dict lappend state text $compare
        if {[llength $element]} {
            dict lappend state body $element
        }
    } elseif {[llength $element]} {
        dict lappend state top $element
    }
}

# parameters of a card, by lower-case name, as written
proc stress::parameters {tokens} {
    set parameters [dict create]
    foreach token $tokens {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            dict set parameters [string tolower $key] $value
        }
    }
    return $parameters
}

# read a subcircuit call: name, nodes, subcircuit and parameters
proc stress::subckt_call {tokens where} {
    set names [stress::names_before_parameters $tokens]
    if {[llength $names] < 2} {
        error "stress: the instance of $where names no subcircuit: [join $tokens]"
    }
    return [dict create kind call name [lindex $names 0] nodes [lrange $names 1 end-1] \
        target [lindex $names end] where $where parameters [stress::parameters $tokens]]
}

# read a MOSFET card: name, drain, gate, source, body, model and parameters
proc stress::mosfet_card {tokens where} {
    set names [stress::names_before_parameters $tokens]
    if {[llength $names] < 6} {
        error "stress: the MOSFET of $where has no four nodes and a model: [join $tokens]"
    }
    return [dict create kind mosfet name [lindex $names 0] nodes [lrange $names 1 4] \
        target [lindex $names 5] where $where parameters [stress::parameters $tokens]]
}

# map a net of an instance to its flattened name, 0 for ground
proc stress::flat_net {net prefix ports globals} {
    if {$net in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    if {$net in $globals} {
        return $net
    }
    return $prefix$net
}

# flatten the netlist and list its MOSFETs
#
# Each device is a dict of its flattened name, model, drain, gate and source
# nets and the card it comes from.
proc stress::devices {netlist} {
    set devices {}
    stress::walk $netlist [dict get $netlist top] "" {} {} devices
    return $devices
}

# descend one level of the hierarchy
proc stress::walk {netlist elements prefix ports path devices_name} {
    variable mosfet_pattern
    upvar 1 $devices_name devices
    set globals [dict get $netlist globals]

    foreach element $elements {
        set name $prefix[dict get $element name]
        set target [dict get $element target]
        set nets [lmap net [dict get $element nodes] {
            stress::flat_net $net $prefix $ports $globals
        }]
        set where [dict get $element where]

        # a MOSFET card or a MOSFET model subcircuit is a device
        if {[dict get $element kind] eq "mosfet" || [regexp $mosfet_pattern $target]} {
            set order {0 1 2}
            if {[dict get $element kind] eq "call" && [dict exists $netlist subckts $target]} {
                set model_ports [dict get $netlist subckts $target ports]
                set order [lmap terminal {d g s} {lsearch -exact $model_ports $terminal}]
                if {-1 in $order || [llength $model_ports] != [llength $nets]} {
                    error "stress: $name of $where calls $target, whose ports ($model_ports) do not match its [llength $nets] nodes as drain, gate and source"
                }
            } elseif {[llength $nets] != 4} {
                error "stress: $name of $where has [llength $nets] nodes, not the four of a MOSFET"
            }
            lassign [lmap index $order {lindex $nets $index}] drain gate source
            lappend devices [dict create name $name model $target \
                drain $drain gate $gate source $source where $where]
            continue
        }

        # expand a subcircuit call
        if {![dict exists $netlist subckts $target]} {
            error "stress: $name of $where calls $target, which no file of the netlist defines"
        }
        if {$target in $path} {
            error "stress: $name of $where calls $target inside itself ([join $path { > }])"
        }
        set definition [dict get $netlist subckts $target]
        set formal [dict get $definition ports]
        if {[llength $formal] != [llength $nets]} {
            error "stress: $name of $where gives [llength $nets] nodes to $target, which has [llength $formal] ports"
        }
        set inner {}
        foreach port $formal net $nets {
            dict set inner $port $net
        }
        stress::walk $netlist [dict get $definition elements] $name. $inner \
            [linsert $path end $target] devices
    }
}

# list the variables of a raw file's header
proc stress::raw_variables {path} {
    set channel [open $path rb]
    set variables {}
    try {
        while {[gets $channel line] >= 0} {
            if {$line in {Binary: Values:}} {
                break
            }
            if {[regexp {^\t\d+\t(\S+)\t} $line -> name]} {
                lappend variables $name
            }
        }
    } finally {
        close $channel
    }
    return $variables
}

# pick the vector of each device terminal
#
# Returns a dict of each flattened net to its vector name. A terminal on
# ground needs no vector, and any other terminal without one is an error.
proc stress::terminal_vectors {devices variables raw} {
    set known [dict create]
    foreach variable $variables {
        dict set known [string tolower $variable] $variable
    }
    set vectors [dict create]
    set missing {}
    foreach device $devices {
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {$net eq "0" || [dict exists $vectors $net]} {
                continue
            }
            if {[dict exists $known "v($net)"]} {
                dict set vectors $net [dict get $known "v($net)"]
            } else {
                lappend missing "[dict get $device name] $terminal on $net ([dict get $device where])"
            }
        }
    }
    if {[llength $missing]} {
        error "stress: $raw has no vector for these device terminals: [join $missing {, }]"
    }
    return $vectors
}

# find the first and last point of the window
proc stress::window {time from to} {
    set first_time [lindex $time 0]
    set last_time [lindex $time end]
    if {$from eq ""} {
        set from $first_time
    }
    if {$to eq ""} {
        set to $last_time
    }
    foreach {label value} [list -from $from -to $to] {
        if {![string is double -strict $value]} {
            error "stress: $label $value is not a time in seconds"
        }
    }
    if {$from > $to} {
        error "stress: the window from $from s to $to s is empty"
    }

    # allow a run that stops a few ns short of its stop time
    set slack [expr {1e-6 * ($last_time - $first_time)}]
    if {$from < $first_time - $slack || $to > $last_time + $slack} {
        error "stress: the window from $from s to $to s is not inside the run, which covers $first_time s to $last_time s"
    }

    set first -1
    set last -1
    set index 0
    foreach t $time {
        if {$t >= $from && $first < 0} {
            set first $index
        }
        if {$t <= $to} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last < $first} {
        error "stress: the window from $from s to $to s holds no point of the run"
    }
    return [list $first $last]
}

# largest |Vgs| and |Vgd| of one device over the window
proc stress::device_peaks {time gate drain source} {
    set gs -1.0
    set gd -1.0
    set gs_time ""
    set gd_time ""
    foreach t $time vg $gate vd $drain vs $source {
        set value [expr {abs($vg - $vs)}]
        if {$value > $gs} {
            set gs $value
            set gs_time $t
        }
        set value [expr {abs($vg - $vd)}]
        if {$value > $gd} {
            set gd $value
            set gd_time $t
        }
    }
    return [list $gs $gs_time $gd $gd_time]
}

# scan the run and return the stress of every device, worst first
#
# Options: -from and -to in seconds, -devices the expected device count.
proc stress::scan {deck raw args} {
    if {[llength $args] % 2} {
        error "stress: the options $args do not come in pairs"
    }
    set options [dict merge {-from "" -to "" -devices ""} $args]
    foreach option [dict keys $options] {
        if {$option ni {-from -to -devices}} {
            error "stress: unknown option $option"
        }
    }

    # read and flatten the netlist
    puts "stress: reading the netlist $deck"
    set netlist [stress::read_netlist $deck]
    puts "stress: read [llength [dict get $netlist files]] files with [dict size [dict get $netlist subckts]] subcircuits"
    set devices [stress::devices $netlist]
    set used [lsort -unique [lmap device $devices {dict get $device model}]]
    dict for {name pairs} [dict get $netlist conflicts] {
        foreach pair $pairs {
            lassign $pair first again
            puts "stress: subcircuit $name is defined again differently at $again, and the first, at $first, is used as in ngspice"
        }
    }
    puts "stress: found [llength $devices] MOSFETs after flattening ([join $used {, }])"

    # check the device count
    set expected [dict get $options -devices]
    if {![llength $devices]} {
        error "stress: $deck holds no MOSFET"
    }
    if {$expected ne ""} {
        if {![string is integer -strict $expected] || $expected < 1} {
            error "stress: -devices $expected is not a device count"
        }
        if {[llength $devices] != $expected} {
            error "stress: found [llength $devices] MOSFETs in $deck, not the expected $expected"
        }
    }

    # check the raw file, then map every terminal to a vector
    puts "stress: reading the raw file $raw"
    set time [dict get [bridge::read_raw $raw {time}] time]
    set variables [stress::raw_variables $raw]
    set vectors [stress::terminal_vectors $devices $variables $raw]
    puts "stress: [llength $variables] vectors at [llength $time] points, [dict size $vectors] of them on device terminals"

    # read the terminal vectors over the window
    lassign [stress::window $time [dict get $options -from] [dict get $options -to]] first last
    set time [lrange $time $first $last]
    set waves [bridge::read_raw $raw [dict values $vectors]]
    set node [dict create 0 [lrepeat [llength $time] 0.0]]
    dict for {net vector} $vectors {
        dict set node $net [lrange [dict get $waves $vector] $first $last]
    }
    puts "stress: scanning [llength $time] points from [format %.6g [lindex $time 0]] s to [format %.6g [lindex $time end]] s"

    # find each device's peaks
    set results {}
    foreach device $devices {
        set terminals [lmap terminal {gate drain source} {
            dict get $node [dict get $device $terminal]
        }]
        if {[catch {stress::device_peaks $time {*}$terminals} peaks]} {
            error "stress: cannot scan [dict get $device name]: $peaks"
        }
        lassign $peaks gs gs_time gd gd_time
        if {$gd > $gs} {
            set worst [list $gd $gd_time gd]
        } else {
            set worst [list $gs $gs_time gs]
        }
        lappend results [dict merge $device [dict create vgs $gs vgs_time $gs_time \
            vgd $gd vgd_time $gd_time worst [lindex $worst 0] worst_time [lindex $worst 1] \
            worst_pair [lindex $worst 2]]]
    }

    set results [lsort -decreasing -command stress::by_worst $results]
    return [dict create devices $results points [llength $time] \
        from [lindex $time 0] to [lindex $time end]]
}

# order devices by their worst figure, then by name
proc stress::by_worst {a b} {
    set difference [expr {[dict get $a worst] - [dict get $b worst]}]
    if {$difference > 0} {
        return 1
    }
    if {$difference < 0} {
        return -1
    }
    return [string compare [dict get $b name] [dict get $a name]]
}

# print the figures and the worst devices
proc stress::report {result top {channel stdout}} {
    set devices [dict get $result devices]
    set worst [lindex $devices 0]
    puts $channel "oxide_stress_v = [format %.6g [dict get $worst worst]]"
    puts $channel "oxide_stress_device = [dict get $worst name]"
    puts $channel "oxide_stress_time_s = [format %.6g [dict get $worst worst_time]]"

    set shown [lrange $devices 0 [expr {$top - 1}]]
    set width [tcl::mathfunc::max 6 {*}[lmap device $shown {string length [dict get $device name]}]]
    puts $channel "stress: the [llength $shown] worst of [llength $devices] devices"
    puts $channel [format "%4s  %-*s  %-28s  %9s  %12s  %9s  %12s" rank $width device model \
        |vgs|_v time_s |vgd|_v time_s]
    set rank 0
    foreach device $shown {
        puts $channel [format "%4d  %-*s  %-28s  %9.4f  %12.6g  %9.4f  %12.6g" [incr rank] $width \
            [dict get $device name] [dict get $device model] \
            [dict get $device vgs] [dict get $device vgs_time] \
            [dict get $device vgd] [dict get $device vgd_time]]
    }
}

# run from the command line
proc stress::main {arguments} {
    set usage "usage: tclsh stress_scan.tcl -deck DECK -raw RAW ?-from S? ?-to S? ?-devices N? ?-top N?"
    if {[llength $arguments] % 2} {
        puts stderr $usage
        return 2
    }
    set options [dict create -deck "" -raw "" -top 10]
    set passed {}
    foreach {option value} $arguments {
        switch -- $option {
            -deck - -raw - -top {
                dict set options $option $value
            }
            -from - -to - -devices {
                dict set passed $option $value
            }
            default {
                puts stderr "stress: unknown option $option"
                puts stderr $usage
                return 2
            }
        }
    }
    set top [dict get $options -top]
    if {[dict get $options -deck] eq "" || [dict get $options -raw] eq ""
        || ![string is integer -strict $top] || $top < 1} {
        puts stderr $usage
        return 2
    }

    if {[catch {stress::scan [dict get $options -deck] [dict get $options -raw] {*}$passed} result]} {
        puts stderr "stress: FAIL: $result"
        return 1
    }
    stress::report $result $top
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [stress::main $argv]
}
