#!/bin/sh
# Tests and sign-off of both kits
set -u
start=$(date +%s)
status=0

echo "test: unit tests"
$PYTHON -m pytest -q || status=1

for kit in $DRAWN_KITS; do
    echo "test: views of $kit"
    $PYTHON -m annulet.cli views --kit "$kit" || status=1
done
echo "test: views of the second input-pair size"
$PYTHON -m annulet.cli views --kit sky130 --recipe tests/cases/driver-sky130-small.toml \
    --out build/sky130-small || status=1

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
$PYTHON -m annulet.cli check --kit sky130 --recipe tests/cases/driver-sky130-small.toml \
    --views build/sky130-small || status=1

# Run the second size first: every sign-off run empties its own report folder
echo "test: sign-off of the second input-pair size (drc, lvs, pex)"
signoff run signoff/driver-sky130.toml -D views=sky130-small --only drc,lvs,pex || status=1

for kit in $KITS; do
    echo "test: sign-off of $kit"
    signoff run "signoff/driver-$kit.toml" || status=1
done

# Count the bench runs of the SKY130 sign-off, one folder per bench and corner
runs=$(find build/signoff/driver-sky130/spec -mindepth 2 -maxdepth 2 -type d 2>/dev/null | wc -l)

echo "test: pending rows"
cat signoff/pending

end=$(date +%s)
echo "test: $runs bench runs in the SKY130 sign-off"
echo "test: make test took $((end - start)) s"
if [ "$status" -ne 0 ]; then
    echo "test: FAILED"
fi
exit "$status"
