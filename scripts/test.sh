#!/bin/sh
# Tests and sign-off of both kits
set -u
start=$(date +%s)
status=0

# Keep each run's output beside the build, for the summary at the end
logs=build/test
rm -rf "$logs"
mkdir -p "$logs"

echo "test: unit tests"
{ $PYTHON -m pytest -q -rx; echo $? > "$logs/pytest.status"; } 2>&1 | tee "$logs/pytest.log"
[ "$(cat "$logs/pytest.status")" -eq 0 ] || status=1

# Sizing writes the recipe again from its hand-set parts, which must give the committed one
for kit in $DRAWN_KITS; do
    echo "test: sizing of $kit"
    { $PYTHON -m annulet.cli size --kit "$kit" --write "build/size/driver-$kit.toml"; \
      echo $? > "$logs/size-$kit.status"; } 2>&1 | tee "$logs/size-$kit.log"
    if [ "$(cat "$logs/size-$kit.status")" -ne 0 ]; then
        status=1
    elif ! diff -u "recipes/driver-$kit.toml" "build/size/driver-$kit.toml"; then
        echo "test: sizing of $kit wrote another recipe than recipes/driver-$kit.toml"
        status=1
    fi
done

# The study's agreement test on its own ngspice runs; its document and plots go into the logs' folder
echo "test: neutralization study of sky130"
{ $PYTHON -m annulet.cli study --kit sky130 --check --doc "$logs/study-neutralization-sky130.md"; \
  echo $? > "$logs/study-sky130.status"; } 2>&1 | tee "$logs/study-sky130.log"
[ "$(cat "$logs/study-sky130.status")" -eq 0 ] || status=1

for kit in $DRAWN_KITS; do
    echo "test: views of $kit"
    $PYTHON -m annulet.cli views --kit "$kit" || status=1
done
echo "test: views of the second input-pair size"
$PYTHON -m annulet.cli views --kit sky130 --recipe tests/cases/driver-sky130-small.toml \
    --out build/sky130-small || status=1
echo "test: views of a size of one's own"
$PYTHON -m annulet.cli views --kit sky130 --recipe tests/cases/driver-sky130-own.toml \
    --out build/sky130-own || status=1

echo "test: connectivity of the rings that hold no device"
for kit in $DRAWN_KITS; do
    $PYTHON -m annulet.checks.connectivity --tech "tech/$kit.toml" --holes 1 \
        "build/$kit/gds/guardring.gds" || status=1
    $PYTHON -m annulet.checks.connectivity --tech "tech/$kit.toml" --holes 0 \
        "build/$kit/gds/taprow.gds" || status=1
done

echo "test: geometry checks"
for kit in $DRAWN_KITS; do
    $PYTHON -m annulet.cli check --kit "$kit" || status=1
done
$PYTHON -m annulet.cli check --kit sky130 --views build/sky130-small || status=1

# Run the second size first: every sign-off run empties its own report folder
echo "test: sign-off of the second input-pair size (drc, lvs, pex)"
{ signoff run signoff/driver-sky130.toml -D views=sky130-small --only drc,lvs,pex; \
  echo $? > "$logs/signoff-sky130-small.status"; } 2>&1 | tee "$logs/signoff-sky130-small.log"
[ "$(cat "$logs/signoff-sky130-small.status")" -eq 0 ] || status=1

# Each planted fault's build must draw the views that the run judges, so sign off the faults of a size of one's own
echo "test: planted faults on the views of a size of one's own (spec, faults)"
{ signoff run signoff/driver-sky130.toml -D views=sky130-own --only spec,faults \
    --out build/signoff/driver-sky130-own; echo $? > "$logs/signoff-sky130-own.status"; } 2>&1 \
    | tee "$logs/signoff-sky130-own.log"
[ "$(cat "$logs/signoff-sky130-own.status")" -eq 0 ] || status=1

for kit in $KITS; do
    echo "test: sign-off of $kit"
    { signoff run "signoff/driver-$kit.toml"; echo $? > "$logs/signoff-$kit.status"; } 2>&1 \
        | tee "$logs/signoff-$kit.log"
    [ "$(cat "$logs/signoff-$kit.status")" -eq 0 ] || status=1
done

# Judge each term of the gain's sigma in the SKY130 sign-off's mismatch samples against its second calculation
echo "test: mismatch table of sky130"
{ $PYTHON -m annulet.cli mismatch --kit sky130; echo $? > "$logs/mismatch-sky130.status"; } 2>&1 \
    | tee "$logs/mismatch-sky130.log"
[ "$(cat "$logs/mismatch-sky130.status")" -eq 0 ] || status=1

# Hold the committed datasheet to the SKY130 sign-off and a run of the offset bench, figure by figure
echo "test: datasheet of sky130"
{ signoff sim signoff/driver-sky130.toml offset --out build/signoff/offset-sky130 && \
  $PYTHON -m annulet.cli datasheet --kit sky130 --check; echo $? > "$logs/datasheet-sky130.status"; } 2>&1 \
    | tee "$logs/datasheet-sky130.log"
[ "$(cat "$logs/datasheet-sky130.status")" -eq 0 ] || status=1

# Count the bench runs of the SKY130 sign-off, one folder per bench and corner
runs=$(find build/signoff/driver-sky130/spec -mindepth 2 -maxdepth 2 -type d 2>/dev/null | wc -l)

echo "test: pending rows"
cat signoff/pending

# Summarise from the logs, and fail where a log holds no result line
echo "test: summary"
result=$(grep -E '^(no tests ran|[0-9]+ [a-z]+.* in [0-9.]+s)' "$logs/pytest.log" | tail -n 1)
if [ -z "$result" ]; then
    result="no result line from pytest"
    status=1
fi
echo "test: unit tests: $result"
misses=$(grep -c '^XFAIL ' "$logs/pytest.log")
echo "test: listed misses: $misses xfailed"
grep '^XFAIL ' "$logs/pytest.log" | sed -e 's/^XFAIL \([^ ]*\).*/test:   \1/'
for run in sky130-small sky130-own $KITS; do
    last=$(tail -n 1 "$logs/signoff-$run.log")
    case "$last" in
        SIGNOFF*) ;;
        *) last="no SIGNOFF line"; status=1 ;;
    esac
    echo "test: sign-off $run: $last"
done

# Print each stretch row as the sign-off reports it, and hold every row not met to the pending list
for kit in $KITS; do
    grep -E '^ *note: stretch row [a-z0-9_]+, ' "$logs/signoff-$kit.log" | sed -e 's/^ *note: stretch row //' \
        > "$logs/stretch-$kit.txt"
    while IFS= read -r line; do
        name=${line%%,*}
        state=${line#*, }
        key="annulet:stretch:$kit:$name"
        echo "test: stretch row $kit $name: $state"
        listed=$(grep -c "^$key[[:space:]]" signoff/pending)
        case "$state" in
            met:*) if [ "$listed" -ne 0 ]; then
                       echo "test: stretch row $kit $name is met but still on the pending list as $key"
                       status=1
                   fi ;;
            *) if [ "$listed" -eq 0 ]; then
                   echo "test: stretch row $kit $name is not met and not on the pending list as $key"
                   status=1
               fi ;;
        esac
    done < "$logs/stretch-$kit.txt"
    for key in $(grep -oE "^annulet:stretch:$kit:[a-z0-9_]+" signoff/pending); do
        if ! grep -q "^${key##*:}, " "$logs/stretch-$kit.txt"; then
            echo "test: pending row $key has no stretch row in the sign-off of $kit"
            status=1
        fi
    done
done
for kit in $DRAWN_KITS; do
    echo "test: sizing of $kit: $(grep -E '^size: [0-9]+ simulations' "$logs/size-$kit.log" || echo 'no count')"
done
study=$(grep -E '^study: [0-9]+ of [0-9]+ judged points' "$logs/study-sky130.log")
if [ -z "$study" ]; then
    study="no count of judged points"
    status=1
fi
echo "test: neutralization study of sky130: $study"
grep '^study: OUTSIDE ' "$logs/study-sky130.log" | sed -e 's/^study: /test:   /'
yield=$(grep -E '^yield: [0-9]+ of [0-9]+' "$logs/mismatch-sky130.log")
ratios=""
for term in mirror loads remainder; do
    ratio=$(grep -E "^$term ratio: [0-9.]+, " "$logs/mismatch-sky130.log")
    if [ -z "$ratio" ]; then
        ratio="no $term ratio line"
        status=1
    fi
    ratios="$ratios; $ratio"
done
if [ -z "$yield" ]; then
    echo "test: mismatch of sky130: no yield line$ratios"
    status=1
else
    echo "test: mismatch of sky130: $yield$ratios"
fi
sheet=$(grep -E '^datasheet: .* agrees with the run in ' "$logs/datasheet-sky130.log")
if [ -z "$sheet" ]; then
    sheet="differs from its run or could not be written"
    status=1
fi
echo "test: datasheet of sky130: $sheet"
rows=$(grep -c '^[^#[:space:]]' signoff/pending)
echo "test: $rows pending rows"

end=$(date +%s)
echo "test: $runs bench runs in the SKY130 sign-off"
echo "test: make test took $((end - start)) s"
if [ "$status" -ne 0 ]; then
    echo "test: FAILED"
fi
exit "$status"
