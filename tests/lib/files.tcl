namespace eval files {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit code and output lines of a command run in the project's root
proc run_in_root {args} {
    cd $files::root
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}
