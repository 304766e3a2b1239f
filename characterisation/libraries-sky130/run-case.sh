#!/bin/sh
# One library case of the extracted driver or of one load segment
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)

# Print a path from the working folder as an absolute one
absolute() {
    case $1 in
        /*) echo "$1" ;;
        *) echo "$PWD/$1" ;;
    esac
}

# Read the options: the segment deck, the netlist and the bias
deck=extracted-ac.sp
figures="gain_db bw_mhz"
netlist=$root/build/extracted/driver.spice
bias=$root/build/sky130/spice/bias.spice
usage="usage: run-case.sh [-s] [-n NETLIST] [-b BIAS] RUN NAME LIBRARY [DEVICE=SWAPFILE ...]"
while getopts sn:b: option; do
    case $option in
        s) deck=segment.sp; figures="r_ohm c_end_ff" ;;
        n) netlist=$(absolute "$OPTARG") ;;
        b) bias=$(absolute "$OPTARG") ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done
shift $((OPTIND - 1))
if [ $# -lt 3 ]; then
    echo "$usage" >&2
    exit 2
fi
run=$(absolute "$1")
name=$2
library=$3
shift 3

# Stop with a message that names the case
fail() {
    echo "libraries: $name: $*" >&2
    exit 1
}

# Check the kit, the library and ngspice
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
case $library in
    combined | ngspice) ;;
    *) fail "library $library is neither combined nor ngspice" ;;
esac
models=$PDK_ROOT/sky130A/libs.tech/$library/sky130.lib.spice
[ -f "$models" ] || fail "no model library $models"
command -v ngspice > /dev/null || fail "ngspice is not on PATH"

# Lay out the case's folder, with one thread for ngspice
folder=$run/$name
rm -rf "$folder"
mkdir -p "$folder"
cp "$here/$deck" "$folder/"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
printf '.lib %s tt\n.temp 27\n.param vdd=1.8\n' "$models" > "$folder/corner.spice"

# Copy the extracted netlist and the bench bias for the driver's deck
if [ "$deck" = extracted-ac.sp ]; then
    [ -f "$netlist" ] || fail "no extracted netlist $netlist (run signoff extract signoff/driver-sky130.toml driver)"
    [ -f "$bias" ] || fail "no bias file $bias (run make views KIT=sky130)"
    cp "$netlist" "$folder/driver.spice"
    cp "$bias" "$folder/bias.spice"
fi

# Rename each swapped device in the netlist copy and include its other definition
swapped=""
for swap in "$@"; do
    device=${swap%%=*}
    file=$(absolute "${swap#*=}")
    [ "$deck" = extracted-ac.sp ] || fail "the segment deck takes no swap"
    [ "$device" != "$swap" ] || fail "swap $swap is not DEVICE=SWAPFILE"
    [ -f "$file" ] || fail "no swap file $file"
    grep -q " sky130_fd_pr__$device\( \|$\)" "$folder/driver.spice" || fail "the netlist holds no $device"
    sed -i "s/ sky130_fd_pr__$device\( \|$\)/ swap_$device\1/" "$folder/driver.spice"
    echo ".include $file" >> "$folder/corner.spice"
    swapped="$swapped $device"
done

# Run ngspice
echo "libraries: $name: ngspice on $deck with the $library library${swapped:+, swapped$swapped}"
status=0
(cd "$folder" && ngspice -b "$deck" > run.log 2>&1) || status=$?
[ "$status" -eq 0 ] || fail "ngspice failed with exit $status, see $folder/run.log"

# Read each figure, which must be printed once as a number
line=$name
for figure in $figures; do
    values=$(awk -v name="$figure" '$1 == name && $2 == "=" {print $3}' "$folder/run.log")
    count=$(printf '%s' "$values" | grep -c '' || true)
    [ "$count" -gt 0 ] || fail "no $figure in $folder/run.log"
    [ "$count" -eq 1 ] || fail "$figure printed $count times in $folder/run.log"
    printf '%s\n' "$values" | grep -Eq '^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$' \
        || fail "$figure is not a number in $folder/run.log: $values"
    line="$line $figure $values"
done

# Print the case's line and keep it for the table
echo "$line" > "$folder/figures"
echo "libraries: $line"
