#!/usr/bin/env bash
# tests/abut_probe.sh [CELL.gds ...]   (default: build/gds/ of every variant)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
decks=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/drc
work=$root/build/abut
start=$SECONDS

fail() {
    echo "abut_probe.sh: $*" >&2
    exit 1
}

if [ $# -eq 0 ]; then
    variants=$(python3 "$root/cells/template.py" --list)
    [ -n "$variants" ] || fail "cells/template.py lists no variant"
    for variant in $variants; do
        set -- "$@" "$root/build/gds/$variant.gds"
    done
fi
cells=()
for path in "$@"; do
    cells+=("$(realpath -m "$path")")
done

# array
mkdir -p "$work/tmp"
export TMPDIR=$work/tmp
rm -f "$work"/abut_array.gds "$work"/{front,back,extra}.{lyrdb,log}
klayout -zz -r "$root/draw/abut_array.py" -rd out="$work/abut_array.gds" -rd cells="${cells[*]}"
cd "$work"

# the kit's decks with the switches of the sign-off's front, back and extra runs
run_deck() {
    local name=$1 deck=$2
    shift 2
    if ! klayout -b -r "$deck" -rd input=abut_array.gds -rd report="$name.lyrdb" \
        -rd top_cell=abut_array -rd topcell=abut_array -rd thr=1 -rd threads=1 "$@" > "$name.log" 2>&1; then
        tail -n 5 "$name.log" >&2
        fail "the $name run failed, see build/abut/$name.log"
    fi
    grep -Eq "(tables '[a-z0-9_ ]+'|maximum ruleSet) completed" "$name.log" \
        || fail "the $name run did not finish, see build/abut/$name.log"
}

run_deck front "$decks/ihp-sg13g2.drc" -rd run_mode=deep -rd log=/dev/null -rd no_recommended=false \
    -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true
run_deck back "$decks/ihp-sg13g2.drc" -rd run_mode=flat -rd log=/dev/null -rd no_recommended=false \
    -rd no_feol=true
run_deck extra "$decks/rule_decks/sg13g2_maximal.drc" -rd run_mode=flat -rd log=/dev/null -rd no_recommended=false

# markers
status=0
python3 "$root/tests/drc_count.py" --top abut_array \
    front.lyrdb=Act.a,Cnt.c \
    back.lyrdb=M1.b,M2.b,M3.b,V1.b,V2.b \
    extra.lyrdb=NW.a,pSD.b,LU.a,LBE.f || status=$?
echo "abutment probe: $(( SECONDS - start )) s"
exit "$status"
