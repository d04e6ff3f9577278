#!/usr/bin/env bash
# Block fault patches
# Writes msb_half_width.patch and output_mirror_quarter.patch from the committed block schematic,
# into tests/faults or the folder given.
set -euo pipefail
out=$(realpath "${1:-$(dirname "$0")}")
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# write one patch from a sed script applied to the block schematic
make_patch() {
    local name=$1 script=$2 text=$3
    mkdir -p "$work/$name/a/xschem" "$work/$name/b/xschem"
    cp xschem/fukrel_iref.sch "$work/$name/a/xschem/"
    sed -E "$script" xschem/fukrel_iref.sch > "$work/$name/b/xschem/fukrel_iref.sch"
    {
        printf 'Deliberate test bug for the fault %s: %b\n' "$name" "$text"
        printf 'Written by tests/faults/make_block_patches.sh from xschem/fukrel_iref.sch.\n\n'
        (cd "$work/$name" && diff -u a/xschem/fukrel_iref.sch b/xschem/fukrel_iref.sch || true) |
            sed -E 's#^(---|\+\+\+) ([ab]/xschem/fukrel_iref.sch).*#\1 \2#'
    } > "$out/$name.patch"
    echo "make_block_patches: wrote $out/$name.patch"
}

make_patch msb_half_width '/name=MD5(_[0-9]+)? /s/ W=1 / W=0.5 /' \
    'the 32 units of the\nMSB leg of the trim DAC are drawn at half their width.'
make_patch output_mirror_quarter '/name=MN(X|O[0-9]?)(_[0-9]+)? /s/ L=1 W=5 / L=0.5 W=2.5 /' \
    'MNX and MNO0 to MNO3\nare drawn at half their width and half their length, a quarter of their area.'
