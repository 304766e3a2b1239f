#!/bin/sh
# Every library and swap case of the extracted driver, two ngspice runs at a time
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)

# Read the options and the run folder
netlist=$root/build/extracted/driver.spice
bias=$root/build/sky130/spice/bias.spice
usage="usage: run-all.sh [-n NETLIST] [-b BIAS] [RUN]"
while getopts n:b: option; do
    case $option in
        n) netlist=$OPTARG ;;
        b) bias=$OPTARG ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done
shift $((OPTIND - 1))
if [ $# -gt 1 ]; then
    echo "$usage" >&2
    exit 2
fi
run=${1:-$root/build/libraries/sky130}
mkdir -p "$run"
echo "libraries: netlist $netlist, bias $bias, runs in $run"

# Write the swap files
sh "$here/make-swaps.sh" "$run/swaps"

# List the cases: name, library and the swapped devices
cases="combined combined
ngspice ngspice
combined+res_from_ngspice combined res_high_po_1p41=res-from-ngspice.spice
ngspice+res_from_combined ngspice res_high_po_1p41=res-from-combined.spice
combined+nfet_from_ngspice combined nfet_01v8=nfet-from-ngspice.spice
ngspice+nfet_from_combined ngspice nfet_01v8=nfet-from-combined.spice
combined+mim_from_ngspice combined cap_mim_m3_1=mim-from-ngspice.spice
ngspice+mim_from_combined ngspice cap_mim_m3_1=mim-from-combined.spice
combined+nfet_nrd0 combined nfet_01v8=nfet-nrd0-from-combined.spice
combined+nfet+res+mim_from_ngspice combined nfet_01v8=nfet-from-ngspice.spice res_high_po_1p41=res-from-ngspice.spice cap_mim_m3_1=mim-from-ngspice.spice
ngspice+nfet+res+mim_from_combined ngspice nfet_01v8=nfet-from-combined.spice res_high_po_1p41=res-from-combined.spice cap_mim_m3_1=mim-from-combined.spice"

# Start one case in the background
start() {
    name=$1
    library=$2
    shift 2
    swaps=""
    for swap in "$@"; do
        swaps="$swaps ${swap%%=*}=$run/swaps/${swap#*=}"
    done
    sh "$here/run-case.sh" -n "$netlist" -b "$bias" "$run" "$name" "$library" $swaps &
}

# Run the cases in pairs, and note each that fails
failed=""
names=""
first=""
pending=$(printf '%s\n' "$cases" | wc -l)
while read -r name library swaps; do
    names="$names $name"
    start "$name" "$library" $swaps
    pending=$((pending - 1))
    if [ -z "$first" ] && [ "$pending" -gt 0 ]; then
        first=$!
        first_name=$name
        continue
    fi
    last=$!
    if [ -n "$first" ]; then
        wait "$first" || failed="$failed $first_name"
    fi
    wait "$last" || failed="$failed $name"
    first=""
done <<END
$cases
END

# Print the table in the cases' order
echo "libraries: table"
printf '%-36s %10s %10s\n' case gain_db bw_mhz
for name in $names; do
    if [ -f "$run/$name/figures" ]; then
        awk '{printf "%-36s %10.4f %10.2f\n", $1, $3, $5}' "$run/$name/figures"
    else
        printf '%-36s %10s %10s\n' "$name" failed failed
    fi
done

# Fail if any case failed
if [ -n "$failed" ]; then
    echo "libraries: failed:$failed" >&2
    exit 1
fi
