#!/usr/bin/env bash
# tests/pitch_probe.sh: two npn13G2 (Nx=1) at a row and a column pitch, each through the kit's DRC
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
decks=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/drc
work=$root/build/pitch
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

# the kit's decks with the switches of the sign-off's front, back and extra runs
probe() {
    local axis=$1 pitch=$2 folder=$work/$1_$2
    mkdir -p "$folder/tmp"
    cd "$folder"
    TMPDIR=$folder/tmp klayout -zz -r "$root/draw/hbt_pair.py" -rd pitch="$pitch" -rd axis="$axis" -rd out=pair.gds
    klayout -b -r "$decks/ihp-sg13g2.drc" -rd input=pair.gds -rd report=front.lyrdb -rd top_cell=hbt_pair \
        -rd topcell=hbt_pair -rd thr=1 -rd threads=1 -rd run_mode=deep -rd log=/dev/null -rd no_recommended=false \
        -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true > front.log 2>&1
    klayout -b -r "$decks/rule_decks/sg13g2_maximal.drc" -rd input=pair.gds -rd report=extra.lyrdb \
        -rd top_cell=hbt_pair -rd topcell=hbt_pair -rd thr=1 -rd threads=1 -rd run_mode=flat -rd log=/dev/null \
        -rd no_recommended=false > extra.log 2>&1
    local found
    found=$(python3 "$root/tests/drc_count.py" --top hbt_pair front.lyrdb=Act.b extra.lyrdb=pSD.b \
        | grep -v -E "rules,|^total" | awk '{print $2 "=" $3}' | tr '\n' ' ' || true)
    [ -f front.lyrdb ] && [ -f extra.lyrdb ] || { echo "pitch_probe.sh: no report at $axis $pitch" >&2; exit 1; }
    echo "$axis $pitch ${found:-clean}"
}

# 6.21 (rows) and 5.80 (columns) are the pitches of the strict rule of LR 6.1
for pitch in 6.21 6.00 5.80 5.60; do probe y $pitch; done
for pitch in 5.80 5.40 5.00 4.60; do probe x $pitch; done
