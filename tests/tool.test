package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

set scratch [file join $root build tests tool]
file delete -force $scratch
file mkdir $scratch

proc slarin_command {args} {
    set status [catch {exec tclsh [file join $::root bin slarin] {*}$args 2>@1} output]
    list $status [string trim [string map {"child process exited abnormally" ""} $output]]
}

# A marker file and a data file that tries to delete it
proc attack {name command} {
    set marker [write_file [file join $::scratch $name.marker] "keep\n"]
    set path [write_file [file join $::scratch $name.tcl] "$command $marker\ndict create kit sky130\n"]
    list $marker $path
}

# DESIGN AND FIT FILES READ AS DATA
test tool-design-file-exec {a design file that runs exec fails naming the file, and the marker stays} -body {
    lassign [attack design-exec "exec rm -f"] marker path
    list [slarin_command write sky130 ring_combined --design $path --output [file join $scratch exec.spice]] \
        [file exists $marker]
} -result [list [list 1 "slarin: design file [file join $scratch design-exec.tcl] cannot be read: invalid command name \"exec\""] 1]

test tool-design-file-delete {a design file that runs file delete fails, and the marker stays} -body {
    lassign [attack design-delete "file delete"] marker path
    list [catch {slarin::design::read $path} message] $message [file exists $marker]
} -result [list 1 "design file [file join $scratch design-delete.tcl] cannot be read: invalid command name \"file\"" 1]

test tool-fit-file-exec {a fit file that runs exec fails naming the file, and the marker stays} -body {
    lassign [attack fit-exec "exec rm -f"] marker path
    list [catch {slarin::fit::read $path} message] $message [file exists $marker]
} -result [list 1 "fit file [file join $scratch fit-exec.tcl] cannot be read: invalid command name \"exec\"" 1]

test tool-fit-file-open {a fit file that opens a file for writing fails, and the marker stays whole} -body {
    lassign [attack fit-open "open"] marker path
    write_file $path "close \[open $marker w\]\ndict create kit sky130\n"
    list [catch {slarin::fit::read $path} message] $message [read_file $marker]
} -result [list 1 "fit file [file join $scratch fit-open.tcl] cannot be read: invalid command name \"open\"" "keep\n"]

test tool-design-file-loop {a design file cannot define a procedure to loop in} -body {
    set path [write_file [file join $scratch loop.tcl] "proc spin {} {spin}\nspin\n"]
    list [catch {slarin::design::read $path} message] $message
} -result [list 1 "design file [file join $scratch loop.tcl] cannot be read: invalid command name \"proc\""]

test tool-design-file-nest {a design file that nests calls past the bound fails} -body {
    set text "list 1"
    for {set depth 0} {$depth < 200} {incr depth} {
        set text "list \[$text\] \[$text\]"
        if {[string length $text] > 200000} {
            break
        }
    }
    set path [write_file [file join $scratch nest.tcl] "$text\n"]
    list [catch {slarin::design::read $path} message] [string match "design file * cannot be read: *command count*" $message]
} -result {1 1}

test tool-design-file-not-table {a design file whose value is not a table fails} -body {
    set path [write_file [file join $scratch odd.tcl] "list a b c\n"]
    list [catch {slarin::design::read $path} message] $message
} -result [list 1 "design file [file join $scratch odd.tcl] holds no table"]

test tool-fit-file-not-table {a fit file whose value is not a table fails} -body {
    set path [write_file [file join $scratch odd-fit.tcl] "list a b c\n"]
    list [catch {slarin::fit::read $path} message] $message
} -result [list 1 "fit file [file join $scratch odd-fit.tcl] holds no table"]

test tool-committed-files-read {the committed design and fits read as data} -body {
    list [dict get [slarin::design::read [file join $root design sky130 ring_combined.tcl]] cell] \
        [dict get [slarin::fit::read [file join $root fit sky130.tcl]] kit] \
        [dict get [slarin::fit::read [file join $root fit sg13g2.tcl]] kit]
} -result {ring_combined sky130 sg13g2}

# EMPTY OPTION VALUES
# An unset shell variable gives an empty word, which must not fall back on the default
# path and overwrite a committed file.
test tool-empty-model {model refuses an empty --output} -body {
    slarin_command model --output ""
} -result {1 {slarin: model: --output is given an empty value}}

test tool-empty-fit {fit refuses an empty --output and leaves the committed fit alone} -body {
    set before [file mtime [file join $root fit sky130.tcl]]
    list [slarin_command fit sky130 --output ""] [expr {[file mtime [file join $root fit sky130.tcl]] == $before}]
} -result {{1 {slarin: fit: --output is given an empty value}} 1}

test tool-empty-prove {prove refuses an empty --fit and an empty -j} -body {
    list [slarin_command prove sky130 --fit ""] [slarin_command prove sky130 -j ""]
} -result {{1 {slarin: prove: --fit is given an empty value}} {1 {slarin: prove: -j is given an empty value}}}

test tool-empty-size {size refuses an empty --output and an empty --count} -body {
    list [slarin_command size sky130 ring_combined --output ""] [slarin_command size sky130 ring_combined --count ""]
} -result {{1 {slarin: size: --output is given an empty value}} {1 {slarin: size: --count is given an empty value}}}

test tool-empty-write {write refuses an empty --output and an empty --design} -body {
    list [slarin_command write sky130 ring_combined --output ""] [slarin_command write sky130 ring_combined --design ""]
} -result {{1 {slarin: write: --output is given an empty value}} {1 {slarin: write: --design is given an empty value}}}

# WRITE
test tool-write-unknown-cell {write refuses a cell that is not one of the tool's, and writes nothing} -body {
    set output [file join $scratch nocell nocell.spice]
    list [slarin_command write sky130 nocell --output $output] [file exists [file dirname $output]]
} -result {{1 {slarin: write: no cell 'nocell', the cells are ring_combined, ring_basic}} 0}

test tool-write-no-cell {write without a cell is refused} -body {
    list [slarin_command write sky130] [slarin_command write]
} -result {{1 {slarin: write takes a kit and a cell (ring_combined, ring_basic)}} {1 {slarin: write takes a kit and a cell (ring_combined, ring_basic)}}}

test tool-write-other-cell {write refuses a design file of the other cell, both ways round} -body {
    lmap {cell file} {ring_basic ring_combined ring_combined ring_basic} {
        set design [file join $root design sky130 $file.tcl]
        set output [file join $scratch other $cell.spice]
        list [slarin_command write sky130 $cell --design $design --output $output] [file exists $output]
    }
} -result [list [list [list 1 "slarin: design file [file join $root design sky130 ring_combined.tcl] is for sky130 ring_combined"] 0] \
    [list [list 1 "slarin: design file [file join $root design sky130 ring_basic.tcl] is for sky130 ring_basic"] 0]]

test tool-size-flag-twice {a flag given twice is refused} -body {
    slarin_command size sky130 ring_combined --no-wiring --no-wiring
} -result {1 {slarin: size: --no-wiring given twice}}

# The scan and seed cases run on sg13g2, which size refuses just after its options, so
# that an option let through stops there instead of starting a search.
test tool-size-scan-limits {a scan of 2 and of 40 points passes, 1 and 41 do not} -body {
    lmap scan {2 40 1 41} {lindex [slarin_command size sg13g2 ring_combined --scan $scan] 1}
} -result {{slarin: size: only sky130 has its corners set up} {slarin: size: only sky130 has its corners set up} {slarin: size: --scan takes a whole number from 2 to 40, not '1'} {slarin: size: --scan takes a whole number from 2 to 40, not '41'}}

test tool-size-seed {a seed of 0, past 2^31 - 2 or garbled is refused} -body {
    lmap seed {0 2147483647 7x 2147483646} {lindex [slarin_command size sg13g2 ring_combined --seed $seed] 1}
} -result {{slarin: size: --seed takes a whole number from 1 to 2147483646, not '0'} {slarin: size: --seed takes a whole number from 1 to 2147483646, not '2147483647'} {slarin: size: --seed takes a whole number from 1 to 2147483646, not '7x'} {slarin: size: only sky130 has its corners set up}}

test tool-wiring-command {wiring writes the table into a copy of the design file and keeps its generator line} -body {
    set design [write_file [file join $scratch wired.tcl] [read_file [file join $root design sky130 ring_combined.tcl]]]
    set first [lindex [split [read_file $design] \n] 0]
    lassign [slarin_command wiring sky130 ring_combined --extracted [file join $root tests cases extracted_small.spice] \
        --run "a test run" --design $design] status output
    set read [slarin::design::read $design]
    list $status [expr {[lindex [split [read_file $design] \n] 0] eq $first}] [dict get $read wiring run] \
        [dict get $read wiring capacitance N2]
} -result {0 1 {a test run} 3.00}

test tool-wiring-options {wiring without its run or its extracted netlist is refused} -body {
    list [slarin_command wiring sky130 ring_combined --extracted [file join $root tests cases extracted_small.spice]] \
        [slarin_command wiring sky130 ring_combined --run x]
} -result {{1 {slarin: wiring needs --run}} {1 {slarin: wiring needs --extracted}}}

# FINGERS
test tool-kit-fingers {each finger is held to the kit's width range, and the count goes under the kit's keyword} -body {
    set sky130 [slarin::kit::load sky130]
    set sg13g2 [slarin::kit::load sg13g2]
    list [slarin::kit::mos $sky130 nfet MA d g s b 0.84 0.15 2] \
        [catch {slarin::kit::mos $sky130 nfet MA d g s b 0.83 0.15 2} message] $message \
        [slarin::kit::mos $sg13g2 pfet MB d g s b 2 0.13 2]
} -result {{XMA d g s b sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2} 1 {MA: a finger of 0.415 um (0.83 um in 2) is outside sky130_fd_pr__nfet_01v8's 0.42 to 100 um} {XMB d g s b sg13_lv_pmos w=2u l=0.13u ng=2}}

test tool-kit-fingers-garbled {a finger count of 0, with a leading zero or not a number is refused} -body {
    set kit [slarin::kit::load sky130]
    lmap fingers {0 010 1.5 two} {
        catch {slarin::kit::mos $kit nfet MA d g s b 1 0.15 $fingers} message
        set message
    }
} -result {{MA: fingers is '0', not a whole number of at least 1} {MA: fingers is '010', not a whole number of at least 1} {MA: fingers is '1.5', not a whole number of at least 1} {MA: fingers is 'two', not a whole number of at least 1}}

# REFUSALS
test tool-refusal-read {a deck's own refusal is read, and an error of the simulation is not taken for one} -body {
    list [slarin::ngspice::refusal "Error: measure tenth when(WHEN) : out of interval\nsupply: the ring has not settled in plateau 0\nngspice-45 done"] \
        [slarin::ngspice::refusal "Error on line 33:\n Error: .ic syntax error.\nsupply: CLK does not run 10 cycles in plateau 0"] \
        [slarin::ngspice::refusal "Error: no such vector margin"]
} -result {{supply: the ring has not settled in plateau 0} {} {}}

test tool-refusal-class {a run that its deck refuses fails as refused, and a broken deck as failed} -body {
    set kit [slarin::kit::load sky130]
    set refusing "refusing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"size: the ring runs fewer than 15 cycles at 0.95 VDD\"\nquit 1\n.endc\n.end\n"
    set broken "broken\nV1 a 0 1\nR1 a 0 1k\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    catch {slarin::ngspice::run $kit [file join $scratch refusal] [dict create deck $refusing] 1} message options
    set first [list [lrange [dict get $options -errorcode] 0 1] $message]
    catch {slarin::ngspice::run $kit [file join $scratch broken] [dict create deck $broken] 1} message options
    list {*}$first [lrange [dict get $options -errorcode] 0 1]
} -result {{SLARIN REFUSED} {refused in deck (ngspice exit 1): size: the ring runs fewer than 15 cycles at 0.95 VDD} {SLARIN NGSPICE}}

# KIT INIT
test tool-sky130-kit-init {a SKY130 run folder of the tool holds the kit's ngspice init and one thread} -body {
    set kit [slarin::kit::load sky130]
    set deck "kit init\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    slarin::ngspice::run $kit [file join $scratch init] [dict create op $deck] 1
    set text [read_file [file join $scratch init op .spiceinit]]
    list [regexp -line {^set ngbehavior=hsa$} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1}

test tool-test-kit-init {a testbench run of the tests holds the same init} -body {
    source [file join $root tests lib spice.tcl]
    set text [spice::spiceinit]
    list [regexp -line {^set ngbehavior=hsa$} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1}

cleanupTests
