#!/bin/sh
set -e
layout=$(cd "$(dirname "$0")" && pwd)
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p build/layout
cd build/layout
rm -f ./*.mag ./*.ext dco_core.gds dco_core.spice dco_core.pex.spice dco_core.merged.spice drc.count lvs.out

# run a tool into its log and print the time it took
step() {
    log=$1; shift
    start=$(date +%s)
    "$@" > "$log" 2>&1
    echo "   $(($(date +%s) - start)) s"
}

echo "layout: drawing"
step build.log $magic "$layout/build.tcl"
test -s dco_core.gds
# "make.sh gds" stops here, for a copy whose checks are left to signoff
[ "${1:-}" = gds ] && exit 0

echo "layout: DRC, Magic's full rules on the GDS"
step drc.log $magic "$layout/drc.tcl"
grep "^DRC [0-9t]" drc.log
test "$(cat drc.count)" -eq 0

echo "layout: extraction"
step extract.log $magic "$layout/extract.tcl"
test -s dco_core.spice
test -s dco_core.pex.spice
echo "   $(grep -c '^X' dco_core.pex.spice) devices, $(grep -c '^C' dco_core.pex.spice) capacitors in dco_core.pex.spice"
python3 "$layout/merge.py" dco_core.pex.spice dco_core.merged.spice
echo "   $(grep -c '^X' dco_core.merged.spice) devices with parallel fingers merged in dco_core.merged.spice"

# Netgen reads an "=" inside a trailing comment as a property
echo "layout: LVS"
sed 's/ *\$.*//' ../../cells/dco_core.spice > dco_core.sch.spice
step netgen.log netgen -batch lvs "dco_core.spice dco_core" "dco_core.sch.spice dco_core" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" lvs.out
grep -A12 "^Subcircuit summary" lvs.out | tail -n +4 | grep -v "^---"
grep "Final result" lvs.out
grep -q "Circuits match uniquely" lvs.out
if grep -q "Property errors were found" lvs.out; then
    grep -A3 " vs\. " lvs.out | head -20
    exit 1
fi
