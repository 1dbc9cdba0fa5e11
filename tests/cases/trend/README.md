# Shielding trend

The four Verilog files put the net of `tests/cases/nets/worked_example.spef` behind drivers whose output edges differ: BUFx4f in SL, L and R, and XNOR2xp5 in R. The receiver is INVx1 of R in each, so that the pi model is the same for every driver. `tools/shielding-trend` runs `workingload dcalc` with the current model on `stages` and checks that Ceff/Ctotal rises with the driver-pin slew on both edges, each step by at least 1 % of the lower value, which is a hundred times the iteration's tolerance.

XNOR2xp5 comes from the released `lib/tt/XNOR2xp5_ASAP7_75t_R.lib`, which holds its `when` groups alone. `dcalc` takes the slowest of them at the stage's slew and C1 + C2.
