# Strict reader of Magic .mag files, for the checks

namespace eval mag {
    variable special_sections {checkpaint labels properties end error_p error_s error_ps}
}

# stop reading with an error code that the calling check sorts by
proc mag::refuse {code text} {
    return -code error -errorcode $code $text
}

# read a .mag file into a dictionary
#
# Every line must be understood, because a skipped line could hold the paint, the
# label or the property that decides a check. The dictionary holds name, path, tech,
# scale ({numerator denominator}, or "" without a magscale line), unit (um per file
# unit), labels ({text layer x1 y1 x2 y2} each), properties, uses ({cell folder}
# each), paint (rectangles by section) and sections (the first line of each paint
# section). Paint sections are not checked against the technology here.
proc mag::read {path shown code} {
    variable special_sections
    if {![file isfile $path]} {
        mag::refuse $code "$shown: no such file"
    }
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } problem]} {
        mag::refuse $code "$shown: cannot be read: $problem"
    }

    set mag [dict create name [file rootname [file tail $path]] path $path tech "" scale "" \
        unit 0.01 labels {} properties [dict create] uses {}]
    set paint [dict create]
    set sections [dict create]
    set section ""
    set in_use 0
    set ended 0
    set number 0
    set integer {(-?[0-9]+)}
    set four "$integer $integer $integer $integer"
    set six "$four $integer $integer"
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        set where "$shown line $number"

        # check the header and the end
        if {$number == 1} {
            if {$line ne "magic"} {
                mag::refuse $code "$where: \"$line\" is not the magic header, so this is no .mag file"
            }
            continue
        }
        if {$ended} {
            if {$line ne ""} {
                mag::refuse $code "$where: text after << end >>: \"$line\""
            }
            continue
        }

        # sort the line by kind
        if {[regexp {^<< ([a-z_0-9]+) >>$} $line -> section]} {
            set in_use 0
            if {$section eq "end"} {
                set ended 1
            } elseif {$section ni $special_sections && ![dict exists $sections $section]} {
                dict set sections $section $number
            }
        } elseif {[regexp "^rect $four\$" $line -> x1 y1 x2 y2]} {
            if {$section in {"" labels properties}} {
                mag::refuse $code "$where: rectangle outside a paint section: \"$line\""
            }
            if {$x1 >= $x2 || $y1 >= $y2} {
                mag::refuse $code "$where: empty or inverted rectangle: \"$line\""
            }
            if {$section ni $special_sections} {
                dict lappend paint $section [list $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp {^use (\S+) [ *]?(\S+)(?: (\S+))?$} $line -> cell instance folder]} {
            if {$section in {labels properties}} {
                mag::refuse $code "$where: cell use inside the $section section: \"$line\""
            }
            dict lappend mag uses [list $cell $folder]
            set in_use 1
        } elseif {[regexp "^(transform $six|box $four|array $six)\$" $line]} {
            if {!$in_use} {
                mag::refuse $code "$where: \"$line\" follows no cell use"
            }
        } elseif {[regexp "^rlabel (\\S+)(?: s)? $four $integer (.+)\$" \
                $line -> layer x1 y1 x2 y2 position label] ||
            [regexp "^flabel (\\S+)(?: s)? $four $integer \\S+ $four (.+)\$" \
                $line -> layer x1 y1 x2 y2 position size rotation x_offset y_offset label]} {
            if {$section ne "labels"} {
                mag::refuse $code "$where: label outside the labels section: \"$line\""
            }
            dict lappend mag labels [list $label $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^port [0-9]+( \S+)*$} $line]} {
            if {$section ne "labels"} {
                mag::refuse $code "$where: port outside the labels section: \"$line\""
            }
        } elseif {[regexp {^string (\S+)(?: (.*))?$} $line -> key value]} {
            if {$section ne "properties"} {
                mag::refuse $code "$where: property outside the properties section: \"$line\""
            }
            dict set mag properties $key $value
        } elseif {[regexp {^tech (\S+)$} $line -> tech] && $section eq ""} {
            dict set mag tech $tech
        } elseif {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator] &&
                $section eq ""} {
            if {$numerator == 0 || $denominator == 0} {
                mag::refuse $code "$where: scale of zero: \"$line\""
            }
            dict set mag scale [list $numerator $denominator]
            dict set mag unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^timestamp [0-9]+$} $line] && $section ni {labels properties}} {
            continue
        } else {
            mag::refuse $code "$where: cannot read \"$line\""
        }
    }
    if {!$ended} {
        mag::refuse $code "$shown: the file ends before << end >>, so it may be cut short"
    }
    dict set mag paint $paint
    dict set mag sections $sections
    return $mag
}
