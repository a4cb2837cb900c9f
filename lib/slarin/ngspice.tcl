namespace eval slarin::ngspice {
    variable running 0
    variable results {}
}

# RUNS IN PARALLEL
# Each deck of DECKS (name to text) runs in FOLDER/name, one ngspice thread each and
# at most JOBS at once. Returns name to log. A run that exits non-zero or prints an
# error line stops the whole call with an error that names the run.
proc slarin::ngspice::run {kit folder decks jobs} {
    variable running
    variable results
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'" {} {SLARIN USAGE}
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed" {} {SLARIN NGSPICE}
    }

    set queue {}
    dict for {name text} $decks {
        set place [file join $folder $name]
        file delete -force $place
        file mkdir $place
        set channel [open [file join $place deck.sp] w]
        puts -nonewline $channel $text
        close $channel
        set channel [open [file join $place .spiceinit] w]
        puts -nonewline $channel [spiceinit $kit]
        close $channel
        lappend queue $name $place
    }

    set results {}
    set running 0
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue name place]
            start $name $place [dict get $kit environment]
        }
        vwait [namespace current]::running
    }

    set logs {}
    set refusals 0
    dict for {name result} $results {
        lassign $result status place
        set log [read_file [file join $place run.log]]
        if {$status != 0} {
            lappend failures "$name (ngspice exit $status): [last_error $log]"
            if {[refusal $log] ne ""} {
                incr refusals
            }
        } elseif {[regexp -line {^\s*(Error|ERROR)\M.*$} $log line]} {
            lappend failures "$name: [string trim $line]"
        }
        dict set logs $name $log
    }
    # a run that its own deck stopped with a refusal judged the point, while any other
    # failure is the simulation's
    if {[llength $failures] > 0 && $refusals == [llength $failures]} {
        error "refused in [join $failures {; }]" {} {SLARIN REFUSED}
    }
    if {[llength $failures] > 0} {
        error "ngspice failed in [join $failures {; }]" {} {SLARIN NGSPICE}
    }
    return $logs
}

# The kit's ngspice init with one thread a run. ngspice runs OpenMP models on two
# threads unless told, and two-thread runs side by side on few cores slowed to minutes
# a deck here.
proc slarin::ngspice::spiceinit {kit} {
    set init ""
    if {[dict get $kit spiceinit] ne ""} {
        set init [read_file [dict get $kit spiceinit]]
    }
    return "$init\nset num_threads=1\n"
}

# The kit's variables reach the run alone, not this process
proc slarin::ngspice::start {name place environment} {
    variable running
    set script {cd "$1" && exec ngspice -b deck.sp >run.log 2>&1}
    set settings [list OMP_NUM_THREADS=1]
    dict for {variable value} $environment {
        lappend settings $variable=$value
    }
    set channel [open |[list env {*}$settings sh -c $script sh $place] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish $channel $name $place]
    incr running
}

proc slarin::ngspice::finish {channel name place} {
    variable running
    variable results
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict set results $name [list $status $place]
    incr running -1
}

proc slarin::ngspice::read_file {path} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc slarin::ngspice::last_error {log} {
    set refused [refusal $log]
    if {$refused ne ""} {
        return $refused
    }
    set lines [regexp -all -inline -line {^.*(?:[Ee]rror|not found|fatal).*$} $log]
    if {[llength $lines] == 0} {
        return "no error line in its log"
    }
    string trim [lindex $lines 0]
}

# The line with which a bench or one of the tool's own decks refused its run, after a
# clean simulation, or nothing
proc slarin::ngspice::refusal {log} {
    if {[regexp -line {^\s*(Error|ERROR)\M.*(syntax|not found|fatal|incomplete|singular|too small|aborted).*$} $log]} {
        return ""
    }
    if {![regexp -line {^(?:startup|supply|temperature|step|ripple|size|headroom): .*$} $log line]} {
        return ""
    }
    return $line
}

# FIGURES
# Each "name = number" line of LOG, as a dict. A name listed in NAMES that is missing
# or not a number stops with an error naming RUN.
proc slarin::ngspice::figures {run log names} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z][a-z_0-9]*) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$run: ngspice printed no $name" {} {SLARIN NGSPICE}
        }
        if {![finite [dict get $figures $name]]} {
            error "$run: $name is '[dict get $figures $name]', not a finite number" {} {SLARIN NGSPICE}
        }
    }
    return $figures
}

# Two columns of numbers written by wrdata, as a flat list x y x y ...
proc slarin::ngspice::columns {run path} {
    if {![file isfile $path]} {
        error "$run: ngspice wrote no [file tail $path]" {} {SLARIN NGSPICE}
    }
    set values {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![finite [lindex $line 0]] || ![finite [lindex $line 1]]} {
            error "$run: line $number of [file tail $path] is not two numbers: '[string trim $line]'" {} {SLARIN NGSPICE}
        }
        lappend values {*}$line
    }
    if {[llength $values] < 8} {
        error "$run: [file tail $path] holds [expr {[llength $values] / 2}] points, too few to fit" {} {SLARIN NGSPICE}
    }
    return $values
}

proc slarin::ngspice::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}
