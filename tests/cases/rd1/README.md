# Slew passed on through side states

`xnor2xp5_invx1` is the two-stage case of row RD1 of the design review. XNOR2xp5_ASAP7_75t_R is driven from B, with A tied to the primary input `side`, and its output net `n1` carries one INVx1_ASAP7_75t_R A pin and no wire. The net has no resistance, so its pi model is the pin capacitance alone and Ceff is that total load for both the ramp model and OpenSTA.

At a 120 ps input slew the two side states of B to Y rising lie within 0.01 ps in delay and about threefold apart in slew. The test `rd1_opensta` (in `tests/tools/rd1_opensta_test.py`) runs `sta/dcalc.tcl` on this case for both arcs of u1 and `workingload dcalc` with the ramp model, and holds the slew that dcalc passes on at `u1:Y` within 5 % of the largest slew that `report_dcalc` prints. It does so for the B to Y groups on the edge where the states differ most in slew, and for the groups of both arcs on each edge, because the script sets the input slew on every input. It also checks that this largest slew is at least twice the slowest state's own slew.

Both cells come from the released per-cell files in `lib/tt`. The test fails if the XNOR2xp5 file holds a timing group without `when`, since the case stands for the when-only cell.
