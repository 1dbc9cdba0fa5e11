# Left-out tables

These are the per-cell Liberty files and JSON summaries that `workingload char` wrote for XNOR2xp5 in R, L and SL into `build/lib/tt/left_out/` and `build/lib/tt/`, as the first line of each Liberty file says. The cell misses the arcs bound at interval centres where the slowest side state of its default group changes, so no library holds it (rows `workingload:liberty:XNOR2xp5_ASAP7_75t_<flavour>/tt/present` of `signoff/pending`). The driver model study and the shielding trend read the Liberty files for XNOR2xp5's `when` groups and delay tables, and the study's report takes the CPU time of characterising the cell from the summaries. They come from one run of `workingload char --cell XNOR2xp5_ASAP7_75t_R --cell XNOR2xp5_ASAP7_75t_L --cell XNOR2xp5_ASAP7_75t_SL --corner tt -j 3` at commit a364fca, which took 836.1 CPU seconds for 3360 transients.
