package require Tcl 8.6
package provide slarin 0.1

namespace eval slarin {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # COMMANDS
    # name, arguments, what it does, and a procedure that returns more help or nothing
    variable commands {
        model {[--output PATH] [NAME=VALUE ...]}
            "writes the delay model study, to doc/model_study.md unless --output is given"
            ::slarin::parameters::help
        fit {KIT [-j JOBS] [--output PATH]}
            "fits the delay model to KIT (sky130, sg13g2) from ngspice sweeps at tt, 27 C, and writes fit/KIT.tcl unless --output is given; JOBS ngspice runs at once, one thread each (default: the cores)"
            {}
        prove {KIT [-j JOBS] [--fit PATH] [--output PATH]}
            "simulates one stage of each type over VDD from 0.9 to 1.1 of nominal, sets the model beside ngspice, writes doc/proof_KIT.md unless --output is given, and exits 1 unless every delay is within 25% and every sign of dt/dVDD matches"
            {}
        size {KIT CELL [-j JOBS] [--design PATH] [--no-wiring] [--seed N] [--scan N] [--descents N] [--count N] [--target MHZ --target-run TEXT [--offset PCT]] [--output PATH]}
            "sizes CELL (ring_combined or ring_basic): evaluates the start and a scan of the cell's levers over their ranges (N points, 36 unless given, drawn with the seed, 1 unless given) at tt, sf_cold and fs_hot, descends from the best few (--descents, three unless given), each for N evaluations at every corner (40 unless given), and writes the best end to design/KIT/CELL.tcl unless --output is given, marked unmet where it misses a limit; starts from the design file (the committed one unless --design is given), whose wiring table the decks carry, and refuses a file without one unless --no-wiring is given for the cell's first search. ring_combined is sized for the error rows; ring_basic for f0 at tt within 5% of --target, ring_combined's f0 at tt after extraction in the run TEXT, with its wired decks aiming PCT above it where the last extraction of ring_basic lowered its f0 at tt by PCT"
            {}
        evaluate {KIT CELL [-j JOBS] [--design PATH] [--no-wiring] [--target MHZ --target-run TEXT]}
            "runs the search's evaluation of one design file (the committed one unless --design is given) at every corner and prints its figures"
            {}
        wiring {KIT CELL --extracted PATH --run TEXT [--design PATH]}
            "reads the capacitance on the cell's wired nodes (N1, N2, N3, and PBIAS, NBIAS and VCI on ring_combined) from an extracted netlist and writes it as the wiring table of the design file (the committed one unless --design is given), naming the run TEXT"
            {}
        write {KIT CELL [--design PATH] [--output PATH]}
            "writes the netlist of CELL (ring_combined, ring_basic) from its design file, to cells/KIT/CELL.spice unless --output is given, and beside it the xschem schematic and symbol (CELL.sch, CELL.sym) and, for ring_combined, the VCTRL include that the benches read (ring_combined_vctrl.spice)"
            {}
        compare {KIT --values PATH}
            "prints both rings' f0 and supply error at each corner of a whole signoff run's spec/values.csv, with the ratio of ring_basic's supply error to ring_combined's, and refuses rings whose f0 at tt differ by more than 5%"
            {}
        help {[COMMAND]}
            "prints this help, or the help of one command"
            {}
    }
}

foreach part {parameters integrate model study options kit ngspice fit prove design wiring schematic size size_basic compare write} {
    source [file join [file dirname [info script]] $part.tcl]
}

proc slarin::command_names {} {
    variable commands
    lmap {name arguments summary details} $commands {set name}
}

proc slarin::usage_error {message} {
    error "$message (see slarin --help)" {} {SLARIN USAGE}
}

# HELP
proc slarin::help {{command ""}} {
    variable commands
    if {$command ne "" && $command ni [command_names]} {
        usage_error "unknown command '$command', the commands are [join [command_names] {, }]"
    }
    set lines {}
    set extra {}
    if {$command eq ""} {
        lappend lines "usage: slarin COMMAND \[ARGUMENTS\]" "" "Commands:"
    }
    foreach {name arguments summary details} $commands {
        if {$command ne "" && $name ne $command} {
            continue
        }
        if {$command ne ""} {
            lappend lines "usage: slarin $name $arguments" "" "The command $summary."
        } else {
            lappend lines "  $name $arguments" "      $summary"
        }
        if {$details ne ""} {
            lappend extra "" [$details]
        }
    }
    return [join [concat $lines $extra] \n]
}

# COMMAND LINE
# Errors of the user's making end the run with a single line and exit 1.
proc slarin::main {arguments} {
    try {
        if {[llength $arguments] == 0} {
            usage_error "no command given, the commands are [join [command_names] {, }]"
        }
        set words [lassign $arguments command]
        if {"--help" in $words || "-h" in $words} {
            set words [lsearch -all -inline -not -regexp $words {^(--help|-h)$}]
            if {$command ni {help --help -h}} {
                set words [list $command]
                set command help
            }
        }

        switch -- $command {
            help - --help - -h {
                if {[llength $words] > 1} {
                    usage_error "help takes one command at most"
                }
                puts [help {*}$words]
            }
            model {
                run_model $words
            }
            fit {
                fit::command [lrange $arguments 1 end]
            }
            prove {
                prove::command [lrange $arguments 1 end]
            }
            size {
                size::command [lrange $arguments 1 end]
            }
            write {
                write::command [lrange $arguments 1 end]
            }
            evaluate {
                size::evaluate_command [lrange $arguments 1 end]
            }
            wiring {
                wiring::command [lrange $arguments 1 end]
            }
            compare {
                compare::command [lrange $arguments 1 end]
            }
            default {
                usage_error "unknown command '$command', the commands are [join [command_names] {, }]"
            }
        }
    } trap {SLARIN} {message} {
        puts stderr "slarin: $message"
        return 1
    }
    return 0
}

proc slarin::run_model {words} {
    lassign [options::parse model $words {--output ""}] options assignments
    set path [study::write [parameters::from_words $assignments] [dict get $options --output]]
    puts "slarin: wrote $path"
}
