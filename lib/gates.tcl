# Device lists of the 5 V logic gates, for a device row

namespace eval lieflip {
    # each device as {name nmos_or_pmos length drain gate source}, with the pins
    # A, B, Y, VDD, VSS and the inner node M of the gate
    variable gate_devices [dict create \
        inv {
            {XP p 2 Y A VDD} {XN n 2 Y A VSS}
        } \
        nand2 {
            {XPA p 1 Y A VDD} {XPB p 1 Y B VDD} {XNA n 1 Y A M} {XNB n 1 M B VSS}
        } \
        nor2 {
            {XPA p 1 M A VDD} {XPB p 1 Y B M} {XNA n 1 Y A VSS} {XNB n 1 Y B VSS}
        } \
        schmitt {
            {XP1 p 4 PM A VDD} {XP2 p 4 Y A PM} {XP3 p 1 PM Y VSS}
            {XN1 n 4 NM A VSS} {XN2 n 4 Y A NM} {XN3 n 1 NM Y VDD}
        }]
}

# devices of one type of a gate, named and wired as a device row takes them
#
# The devices are those of cells/mdde_gates.spice at W = 0.42 um. The instance
# prefix names each device as the schematic's hierarchy does (XI1.XN1), and the
# inner nodes become PREFIX.M, PREFIX.PM and PREFIX.NM.
proc lieflip::gate_devices {type gate prefix pins} {
    variable gate_devices
    set caller lieflip::gate_devices
    set side [string index [lieflip::device_type $caller $type] 0]
    if {![dict exists $gate_devices $gate]} {
        error "$caller: gate \"$gate\" is not one of [join [dict keys $gate_devices] {, }]"
    }
    if {[llength $pins] % 2} {
        error "$caller: pins must be pin net pairs, not \"$pins\""
    }
    set nets [dict create M $prefix.M PM $prefix.PM NM $prefix.NM]
    foreach {pin net} $pins {
        if {$pin ni {A B Y VDD VSS}} {
            error "$caller: pin \"$pin\" is not one of A, B, Y, VDD, VSS"
        }
        dict set nets $pin $net
    }
    set devices {}
    foreach device [dict get $gate_devices $gate] {
        lassign $device name kind length drain gate_pin source
        if {$kind ne $side} {
            continue
        }
        foreach pin [list $drain $gate_pin $source] {
            if {![dict exists $nets $pin]} {
                error "$caller: the $gate gate needs pin $pin"
            }
        }
        lappend devices [list name $prefix.$name w 0.42 l $length \
            d [dict get $nets $drain] g [dict get $nets $gate_pin] s [dict get $nets $source]]
    }
    return $devices
}

# devices of one type of a list of gates, each given as gate, instance prefix and pins
proc lieflip::logic_devices {type gates} {
    if {[llength $gates] % 3} {
        error "lieflip::logic_devices: gates must be gate, prefix and pins triples"
    }
    set devices {}
    foreach {gate prefix pins} $gates {
        lappend devices {*}[lieflip::gate_devices $type $gate $prefix $pins]
    }
    return $devices
}
