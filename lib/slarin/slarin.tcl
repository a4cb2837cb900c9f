package require Tcl 8.6
package provide slarin 0.1

namespace eval slarin {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {parameters integrate model study} {
    source [file join [file dirname [info script]] $part.tcl]
}

proc slarin::usage {} {
    return "usage: slarin model \[--output PATH\] \[NAME=VALUE ...\]"
}

# Errors that name a parameter or the command line end the run with exit 1
proc slarin::main {arguments} {
    try {
        set command [lindex $arguments 0]
        switch -- $command {
            model {
                set words [lrange $arguments 1 end]
                set output ""
                if {[lindex $words 0] eq "--output"} {
                    if {[llength $words] < 2} {
                        error [usage] {} {SLARIN USAGE}
                    }
                    set output [lindex $words 1]
                    set words [lrange $words 2 end]
                }
                set overrides [parameters::from_words $words]
                set path [study::write $overrides $output]
                puts "slarin: wrote $path"
            }
            default {
                error [usage] {} {SLARIN USAGE}
            }
        }
    } trap {SLARIN} {message} {
        puts stderr "slarin: $message"
        return 1
    }
    return 0
}
