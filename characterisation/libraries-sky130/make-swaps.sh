#!/bin/sh
# Swap files between the kit's two ngspice libraries
set -eu

# Take the folder to write into
if [ $# -ne 1 ]; then
    echo "usage: make-swaps.sh FOLDER" >&2
    exit 2
fi
out=$1
: "${PDK_ROOT:?make-swaps: PDK_ROOT is not set}"
ref=$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice
combined=$PDK_ROOT/sky130A/libs.tech/combined
ngspice=$PDK_ROOT/sky130A/libs.tech/ngspice
mkdir -p "$out"

# Stop with a message
fail() {
    echo "make-swaps: $*" >&2
    exit 1
}

# Print one subcircuit of a kit file, which must run to its .ends
block() {
    [ -f "$1" ] || fail "no kit file $1"
    text=$(awk -v name="$2" '$1 == ".subckt" && $2 == name {on = 1} on {print} on && $1 == ".ends" {exit}' "$1")
    [ -n "$text" ] || fail "$1 holds no subcircuit $2"
    [ "$(printf '%s\n' "$text" | tail -n 1 | awk '{print $1}')" = .ends ] || fail "$1 never ends subcircuit $2"
    printf '%s\n' "$text"
}

# Print the lines of a kit file that match, of which there must be some
lines() {
    [ -f "$2" ] || fail "no kit file $2"
    grep -i -e "$1" "$2" || fail "$2 holds no line matching $1"
}

# Print the includes of the combined library's tt parameters, which its continuous models read
combined_parameters() {
    echo '.param corner_factor=1 process_mc_factor=1 mismatch_factor=1'
    for name in parameters_fet_tt parameters_res_nom parameters_cap_nom models_global; do
        [ -f "$combined/continuous/$name.spice" ] || fail "no kit file $combined/continuous/$name.spice"
        echo ".include $combined/continuous/$name.spice"
    done
}

# Rename a part file into a swap file, which must then define the swap subcircuit
rename() {
    sed "$2" "$out/$1.part" > "$out/$1.spice"
    rm "$out/$1.part"
    grep -q "^\.subckt  *swap_$3\b" "$out/$1.spice" || fail "$1.spice defines no subcircuit swap_$3"
    echo "make-swaps: $1.spice, $(wc -l < "$out/$1.spice") lines"
}

# Take nfet_01v8 from the ngspice library, the binned tt models with their mismatch slopes
{
    lines '^\.param' "$ref/sky130_fd_pr__nfet_01v8__mismatch.corner.spice"
    lines '^\.param' "$ref/sky130_fd_pr__nfet_01v8__tt.pm3.spice"
    block "$ref/sky130_fd_pr__nfet_01v8__tt.pm3.spice" sky130_fd_pr__nfet_01v8
} > "$out/nfet-from-ngspice.part"
rename nfet-from-ngspice 's/\bsky130_fd_pr__nfet_01v8\b/swap_nfet_01v8/g' nfet_01v8

# Take nfet_01v8 from the combined library, the continuous model
{
    combined_parameters
    block "$combined/continuous/models_fet.spice" sky130_fd_pr__nfet_01v8
} > "$out/nfet-from-combined.part"
cp "$out/nfet-from-combined.part" "$out/nfet-nrd0-from-combined.part"
rename nfet-from-combined 's/^\(\.subckt\|\.ends\)  *sky130_fd_pr__nfet_01v8\b/\1 swap_nfet_01v8/' nfet_01v8

# Set the continuous model's default drain and source squares to zero, as the ngspice library's are
# The extracted netlist gives no nrd or nrs, so the default 0.14/w squares of the combined model apply.
grep -q 'nrd = {0.14/w} nrs = {0.14/w}' "$out/nfet-nrd0-from-combined.part" \
    || fail "$combined/continuous/models_fet.spice gives nfet_01v8 no default nrd = {0.14/w} nrs = {0.14/w}"
rename nfet-nrd0-from-combined \
    's/^\(\.subckt\|\.ends\)  *sky130_fd_pr__nfet_01v8\b/\1 swap_nfet_01v8/; s/nrd = {0.14\/w} nrs = {0.14\/w}/nrd = 0 nrs = 0/' \
    nfet_01v8

# Take res_high_po_1p41 from the ngspice library, with the variation multiplier of its tt section
multiplier=$(lines '^+ *sky130_fd_pr__res_high_po__var_mult' "$ngspice/r+c/res_typical__cap_typical__lin.spice")
{
    printf '%s\n' "$multiplier" | sed 's/^+/.param/'
    block "$ref/sky130_fd_pr__res_high_po_1p41.model.spice" sky130_fd_pr__res_high_po_1p41
} > "$out/res-from-ngspice.part"
rename res-from-ngspice 's/^\(\.subckt\|\.ends\)  *sky130_fd_pr__res_high_po_1p41\b/\1 swap_res_high_po_1p41/' res_high_po_1p41

# Take res_high_po_1p41 from the combined library: its wrapper, the continuous res_high_po and the substrate capacitance
{
    combined_parameters
    lines '^\.param *tc[12]sky130_fd_pr__res_generic_pobody' "$combined/continuous/models_resistors.spice"
    block "$combined/rescap/sky130_fd_pr__model__res.model.spice" sky130_fd_pr__res_high_po_1p41
    block "$combined/continuous/models_resistors.spice" sky130_fd_pr__res_high_po
    block "$combined/continuous/models_capacitors.spice" sky130_fd_pr__model__parasitic__cap_p2ps
} > "$out/res-from-combined.part"
rename res-from-combined 's/\bsky130_fd_pr__res_high_po_1p41\b/swap_res_high_po_1p41/g; s/\([ x]\)sky130_fd_pr__res_high_po\b/\1swap_res_high_po/g; s/\bsky130_fd_pr__model__parasitic__cap_p2ps\b/swap_parasitic__cap_p2ps/g' res_high_po_1p41

# Take cap_mim_m3_1 from the ngspice library, with the metal3 temperature coefficients that the combined library lacks
{
    lines '^\.param *tc[12]rm3 *=' "$ngspice/sky130_fd_pr__model__r+c.model.spice"
    block "$ref/sky130_fd_pr__cap_mim_m3_1.model.spice" sky130_fd_pr__cap_mim_m3_1
} > "$out/mim-from-ngspice.part"
rename mim-from-ngspice 's/^\(\.subckt\|\.ends\)  *sky130_fd_pr__cap_mim_m3_1\b/\1 swap_cap_mim_m3_1/' cap_mim_m3_1

# Take cap_mim_m3_1 from the combined library, the continuous model
{
    combined_parameters
    block "$combined/continuous/models_capacitors.spice" sky130_fd_pr__cap_mim_m3_1
} > "$out/mim-from-combined.part"
rename mim-from-combined 's/^\(\.subckt\|\.ends\)  *sky130_fd_pr__cap_mim_m3_1\b/\1 swap_cap_mim_m3_1/' cap_mim_m3_1
