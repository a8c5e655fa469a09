#!/bin/sh
# Writes the two fault patches of sign-off that change the design file,
# tests/faults/sigma_ratio.patch and tests/faults/coupling_cap_small.patch,
# against the present design/pseudoexp.tcl. Run from the project root after
# a new sizing: sh tests/faults/make_design_faults.sh
set -e
[ -f design/pseudoexp.tcl ] || { echo "make_design_faults: run from the project root" >&2; exit 1; }
d=$(mktemp -d)
trap 'rm -rf "$d"' EXIT
mkdir -p "$d/a/design" "$d/b/design"
cp design/pseudoexp.tcl "$d/a/design/"

# MAX 0.8 times as wide: 1.6 times MA instead of 2
line=$(grep "^device MAX " design/pseudoexp.tcl) || { echo "make_design_faults: no MAX line" >&2; exit 1; }
w=$(echo "$line" | awk '{print $5}'); l=$(echo "$line" | awk '{print $7}')
nw=$(awk -v w="$w" 'BEGIN { printf "%g", w * 0.8 }')
sed "s/^device MAX  nfet_01v8_lvt w $w l $l units 8/device MAX  nfet_01v8_lvt w $nw l $l units 8/" design/pseudoexp.tcl > "$d/b/design/pseudoexp.tcl"
cmp -s "$d/a/design/pseudoexp.tcl" "$d/b/design/pseudoexp.tcl" && { echo "make_design_faults: MAX line not changed" >&2; exit 1; }
{
    echo "deliberate test bug for signoff: the Sigma copy MAX is cut from 8 units of"
    echo "W = $w um to 8 units of W = $nw um, 1.6 times MA instead of 2. spec:exponential"
    echo "must fail. Applied with patch -p1 to a copy only. Written by"
    echo "tests/faults/make_design_faults.sh from design/pseudoexp.tcl."
    (cd "$d" && diff -u a/design/pseudoexp.tcl b/design/pseudoexp.tcl | sed '1s/.*/--- a\/design\/pseudoexp.tcl/;2s/.*/+++ b\/design\/pseudoexp.tcl/') || true
} > tests/faults/sigma_ratio.patch

# every unit of C1 0.7 times as wide: C1 30 % small
line=$(grep "^capacitor C1 " design/pseudoexp.tcl) || { echo "make_design_faults: no C1 line" >&2; exit 1; }
cw=$(echo "$line" | awk '{print $4}'); cl=$(echo "$line" | awk '{print $6}')
ncw=$(awk -v w="$cw" 'BEGIN { printf "%.2f", w * 0.7 }')
sed "s/^capacitor C1 w $cw l $cl/capacitor C1 w $ncw l $cl/" design/pseudoexp.tcl > "$d/b/design/pseudoexp.tcl"
cmp -s "$d/a/design/pseudoexp.tcl" "$d/b/design/pseudoexp.tcl" && { echo "make_design_faults: C1 line not changed" >&2; exit 1; }
{
    echo "deliberate test bug for signoff: every unit of C1 is $ncw um by $cl um instead of"
    echo "$cw um by $cl um, so C1 is 30 % small. spec:squarer must fail. Applied with"
    echo "patch -p1 to a copy only. Written by tests/faults/make_design_faults.sh from"
    echo "design/pseudoexp.tcl."
    (cd "$d" && diff -u a/design/pseudoexp.tcl b/design/pseudoexp.tcl | sed '1s/.*/--- a\/design\/pseudoexp.tcl/;2s/.*/+++ b\/design\/pseudoexp.tcl/') || true
} > tests/faults/coupling_cap_small.patch
