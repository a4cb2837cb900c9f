#!/usr/bin/env bash
# One run of each bench for each form of the benches, with its wall time. CI never runs
# this: it made the timing and the form comparison in the README.
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
cd "$root"

cores=4
forms="long short"
benches="startup supply temperature step ripple startup_basic supply_basic temperature_basic step_basic"
corners=tt
output=build/ci_time
wired=no
while [ $# -gt 0 ]; do
    case "$1" in
        --cores) cores=$2; shift 2 ;;
        --forms) forms=$2; shift 2 ;;
        --benches) benches=$2; shift 2 ;;
        --corners) corners=$2; shift 2 ;;
        --output) output=$2; shift 2 ;;
        --wired) wired=yes; shift ;;
        *) echo "usage: $0 [--cores 4] [--forms 'long short'] [--benches '...'] [--corners tt,ss_cold] [--output build/ci_time] [--wired]" >&2
           exit 2 ;;
    esac
done
jobs=$(echo "$cores" | tr ',' '\n' | wc -l)
mkdir -p "$output"

# WIRED NETLISTS
# --wired runs ring_combined's benches on the wired schematic of its design file, which
# gives the ratio of extracted to wired run time. Until the project's configuration
# holds ring_basic, its benches run on its wired schematic through a configuration of
# our own.
config=signoff/slarin_sky130.toml
basic_config=$config
basic_netlist=extracted
tclsh <<TCL
lappend auto_path lib
package require slarin
set kit [slarin::kit::load sky130]
foreach cell {ring_combined ring_basic} {
    set channel [open $output/\${cell}_wired.spice w]
    puts \$channel [slarin::design::wired_netlist \$kit [slarin::design::read design/sky130/\$cell.tcl]]
    close \$channel
}
TCL
if ! grep -q '^name = "ring_basic"' "$config"; then
    basic_config=$output/basic.toml
    basic_netlist=wired
    printf 'include = "%s"\n\n[[cell]]\nname = "ring_basic"\nschematic = "%s"\nports = "VDD VSS CLK"\n' \
        "$config" "$output/ring_basic_wired.spice" > "$basic_config"
fi

# A form of the study's own is reached from benches/sky130, where the configuration looks.
form_setting() {
    if [ -f "benches/sky130/$1.spice" ]; then
        echo "$1"
    elif [ -f "studies/sky130/ci_time/$1.spice" ]; then
        echo "../../studies/sky130/ci_time/$1"
    else
        echo "no form $1 in benches/sky130 or studies/sky130/ci_time" >&2
        exit 1
    fi
}

# RUNS
# Each line of times.txt: form, bench, corners, netlist, seconds, exit and its status.
for form in $forms; do
    setting=$(form_setting "$form")
    for bench in $benches; do
        case "$bench" in
            *_basic) used=$basic_config; netlist=$basic_netlist; options=() ;;
            *) used=$config; netlist=extracted; options=() ;;
        esac
        if [ $wired = yes ]; then
            case "$bench" in
                *_basic) continue ;;
                *) netlist=wired; options=(--schematic -D "netlist=$output/ring_combined_wired.spice") ;;
            esac
        fi
        folder=$output/$form/$netlist/$bench
        mkdir -p "$(dirname "$folder")"
        start=$(date +%s.%N)
        status=0
        taskset -c "$cores" signoff sim "$used" "$bench" --corner "$corners" --samples 0 -j "$jobs" \
            -D form="$setting" ${options[@]+"${options[@]}"} --out "$folder" > "$folder.txt" 2>&1 || status=$?
        seconds=$(echo "$(date +%s.%N) - $start" | bc)
        printf '%s %s %s %s %.1f exit %d\n' "$form" "$bench" "$corners" "$netlist" "$seconds" "$status" | tee -a "$output/times.txt"
    done
done
