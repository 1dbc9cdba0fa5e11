#!/usr/bin/env bash
set -u
tool="$(cd "$(dirname "$0")/../.." && pwd)/tools/check-pending"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
    local want=$1 text=$2
    printf '%s\n' "$text" > "$work/pending"
    "$tool" "$work/pending" > /dev/null 2>&1
    local got=$?
    if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
        echo "expected $want: $text"
        failures=$((failures + 1))
    fi
}

expect pass "plan:cell:MAJx2   not built yet"
expect pass "# comment only"
expect pass "workingload:liberty:FAx1_ASAP7_75t_R/tt/present   left out, SN delay 12.5% over ngspice"
expect pass "workingload:logic   tool: the check reads the wrong pin"
expect fail "workingload:arcs   slew between points"
expect fail "workingload:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/rise   5.3% off"
expect fail "workingload:reference   median 30%"
expect fail "plan:validate:held_out_delay   9% on shielded nets"
expect fail "plan:cell:MAJx2"
expect fail "workingload:liberty:FAx1_ASAP7_75t_R/tt/present   left out"
expect pass "workingload:liberty:FAx1_ASAP7_75t_R/tt/present   not characterised: ngspice stopped with Timestep too small"
expect fail "workingload:liberty:FAx1_ASAP7_75t_R/tt/present   not characterised, it failed"
expect fail "other:row   a reason that is not a tool row"
expect pass "stage:strong_aoi22xp5_r_tree/n1/AOI22xp5_ASAP7_75t_R/A1_to_Y/rise   +6.2 % at 26.67 ps, 52.1 ps against 49.06 ps (make validate at abc1234)"
expect fail "stage:strong_aoi22xp5_r_tree/n1/AOI22xp5_ASAP7_75t_R/A1_to_Y/rise   6.2 per cent at 26.67 ps (make validate at abc1234)"
expect fail "stage:strong_aoi22xp5_r_tree/n1/AOI22xp5_ASAP7_75t_R/A1_to_Y/rise   +6.2 % at 26.67 ps"
expect fail "stage:strong_aoi22xp5_r_tree/n1/AOI22xp5_ASAP7_75t_R/A1_to_Y/rise   +6.2 % at 26.67 ps (make validate)"
expect pass "opensta:strong_invx1_ohm/n1/INVx1_ASAP7_75t_R   Ceff worst +6.20 %, delay worst +3.10 % (tools/opensta-compare at abc1234)"
expect fail "opensta:strong_invx1_ohm/n1/INVx1_ASAP7_75t_R   Ceff worst +6.20 % (tools/opensta-compare)"
expect fail "opensta:strong_invx1_ohm/n1/INVx1_ASAP7_75t_R   differs from OpenSTA (tools/opensta-compare at abc1234)"
expect pass "opensta:strong_bufx4f_l_star/n1/BUFx4f_ASAP7_75t_L   dcalc gives no stage for 12 of 12 arcs, edges and slews (tools/opensta-compare at abc1234)"
expect fail "opensta:strong_bufx4f_l_star/n1/BUFx4f_ASAP7_75t_L   dcalc refused it (tools/opensta-compare at abc1234)"
expect fail "opensta:held_out_case/n1/INVx1_ASAP7_75t_R   Ceff worst +6.20 % (tools/opensta-compare at abc1234)"
expect pass "sink:strong_invx1_l_comb/n1/INVx1_ASAP7_75t_L/A_to_Y/rise/u2:A   +12.4 % at 6.67 ps (make validate at abc1234)"
expect pass "sink:strong_invx1_l_comb/n1/INVx1_ASAP7_75t_L/A_to_Y/rise/out   -10.9 % at 6.67 ps (make validate at abc1234)"
expect fail "sink:strong_invx1_l_comb/n1/INVx1_ASAP7_75t_L/A_to_Y/rise/u2:A   12.4 per cent (make validate at abc1234)"
expect fail "sink:strong_invx1_l_comb/n1/INVx1_ASAP7_75t_L/A_to_Y/rise/u2:A   +12.4 % at 6.67 ps (make validate)"
expect fail "sink:strong_invx1_l_comb/n1/INVx1_ASAP7_75t_L/A_to_Y/rise/u2:A"
expect fail "sink:held_out_case/n1/INVx1_ASAP7_75t_L/A_to_Y/rise/u2:A   +12.4 % (make validate at abc1234)"
expect fail "plan:validate:sink_slew   not built yet"
expect fail "workingload:sink_slew   tool: sinks of shielded nets"

if "$tool" "$work/absent" > /dev/null 2>&1; then
    echo "expected fail: missing list"
    failures=$((failures + 1))
fi

exit $failures
