#!/usr/bin/env bash
set -u
tool="$(cd "$(dirname "$0")/../.." && pwd)/tools/check-left-out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# expect pass|fail PENDING_ROW WRITTEN_CELLS...
expect() {
    local want=$1 row=$2
    shift 2
    rm -rf "$work/lib" && mkdir -p "$work/lib"
    printf '%s\n' "# rows" "$row" > "$work/pending"
    for cell in "$@"; do
        mkdir -p "$(dirname "$work/lib/$cell.lib")"
        : > "$work/lib/$cell.lib"
    done
    "$tool" "$work/lib" "$work/pending" tt INVx1_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R > /dev/null 2>&1
    local got=$?
    if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
        echo "expected $want: row '$row', written: $*"
        failures=$((failures + 1))
    fi
}

listed="workingload:liberty:XNOR2xp5_ASAP7_75t_R/tt/present   left out, 50.1 % at a centre"
expect pass "$listed" INVx1_ASAP7_75t_R
expect fail "$listed" INVx1_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R
expect fail "$listed"
expect pass "plan:cell:FAx1   not built yet" INVx1_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R
expect fail "plan:cell:FAx1   not built yet" INVx1_ASAP7_75t_R

# tables kept in left_out/ count as not written
expect pass "$listed" INVx1_ASAP7_75t_R left_out/XNOR2xp5_ASAP7_75t_R
expect fail "plan:cell:FAx1   not built yet" INVx1_ASAP7_75t_R left_out/XNOR2xp5_ASAP7_75t_R

# a row of another corner leaves nothing out at tt
expect fail "workingload:liberty:XNOR2xp5_ASAP7_75t_R/ss/present   left out, 9 %" INVx1_ASAP7_75t_R

# missing inputs
mkdir -p "$work/lib"
if "$tool" "$work/lib" "$work/absent" tt INVx1_ASAP7_75t_R > /dev/null 2>&1; then
    echo "expected fail: missing pending list"
    failures=$((failures + 1))
fi
if "$tool" "$work/absent" "$work/pending" tt INVx1_ASAP7_75t_R > /dev/null 2>&1; then
    echo "expected fail: missing library folder"
    failures=$((failures + 1))
fi
if "$tool" "$work/lib" "$work/pending" tt > /dev/null 2>&1; then
    echo "expected fail: no cell named"
    failures=$((failures + 1))
fi

exit $((failures > 0))
