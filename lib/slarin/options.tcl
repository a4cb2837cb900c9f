namespace eval slarin::options {}

# Splits WORDS into the options that ALLOWED names (option to default) and the
# remaining words. Every option takes one value, except the FLAGS, which take none and
# read 1 where given and 0 where not. None may be given twice.
proc slarin::options::parse {command words allowed {flags {}}} {
    set given [dict create]
    foreach flag $flags {
        dict set allowed $flag 0
    }
    set rest {}
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {$word in $flags} {
            if {[dict exists $given $word]} {
                error "$command: $word given twice" {} {SLARIN USAGE}
            }
            dict set given $word 1
        } elseif {[string match -* $word]} {
            if {![dict exists $allowed $word]} {
                error "$command has no option $word (its options are [join [dict keys $allowed] {, }])" {} {SLARIN USAGE}
            }
            if {[dict exists $given $word]} {
                error "$command: $word given twice" {} {SLARIN USAGE}
            }
            if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
                error "$command: $word needs a value" {} {SLARIN USAGE}
            }
            set words [lassign $words value]
            # an unset shell variable gives an empty word, which must not fall back
            # on the default path and overwrite a committed file
            if {$value eq ""} {
                error "$command: $word is given an empty value" {} {SLARIN USAGE}
            }
            dict set given $word $value
        } else {
            lappend rest $word
        }
    }
    list [dict merge $allowed $given] $rest
}

# A job count: a whole number of at least 1
proc slarin::options::jobs {command value} {
    # a leading zero would make expr read the count as octal
    if {![regexp {^[1-9][0-9]*$} $value] || $value > 256} {
        error "$command: -j takes a whole number from 1 to 256, not '$value'" {} {SLARIN USAGE}
    }
    scan $value %d
}

# The cores that this process may use, for the default job count
proc slarin::options::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Writes TEXT to PATH, turning any failure into one line that names the path
proc slarin::options::write_text {path text} {
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a directory" {} {SLARIN OUTPUT}
    }
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        error "cannot write $path: $message" {} {SLARIN OUTPUT}
    }
    return $path
}

# Design and fit files are data, so they are evaluated in a safe interpreter that
# keeps only dict and list, with a bound on the commands it may run. Without while,
# for and proc a file cannot loop, and the bound stops a deep nest of calls. WHAT
# names the file in errors, CODE is the error's class.
proc slarin::options::read_table {path what code} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "$what $path cannot be read: $message" {} [list SLARIN $code]
    }
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ni {dict list}} {
            interp hide $reader $command
        }
    }
    interp limit $reader command -value 10000
    set status [catch {$reader eval $text} table]
    interp delete $reader
    if {$status} {
        error "$what $path cannot be read: $table" {} [list SLARIN $code]
    }
    if {[catch {dict size $table}]} {
        error "$what $path holds no table" {} [list SLARIN $code]
    }
    return $table
}

# The words of a command on one kit: its options (with -j and --output always
# allowed), the kit's table and the job count
proc slarin::options::kit_command {command words {allowed {}} {flags {}}} {
    set allowed [dict merge [dict create -j [cores] --output ""] $allowed]
    lassign [parse $command $words $allowed $flags] options rest
    if {[llength $rest] != 1} {
        error "$command takes one kit ([join [::slarin::kit::names] {, }])" {} {SLARIN USAGE}
    }
    set jobs [jobs $command [dict get $options -j]]
    list $options [::slarin::kit::load [lindex $rest 0]] $jobs
}
