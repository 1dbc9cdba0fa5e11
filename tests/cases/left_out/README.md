# Left-out tables

These are the per-cell Liberty files that `workingload char` wrote for XNOR2xp5 in R, L and SL into `build/lib/tt/left_out/`, as the first line of each says. The cell misses the arcs bound at interval centres where the slowest side state of its default group changes, so no library holds it (rows `workingload:liberty:XNOR2xp5_ASAP7_75t_<flavour>/tt/present` of `signoff/pending`). The driver model study and the shielding trend read them for XNOR2xp5's `when` groups and delay tables. They come from one run of `workingload char --cell XNOR2xp5_ASAP7_75t_R --cell XNOR2xp5_ASAP7_75t_L --cell XNOR2xp5_ASAP7_75t_SL --corner tt -j 3` at commit a364fca, which took 836.1 CPU seconds for 3360 transients.
