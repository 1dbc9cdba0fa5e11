# Operating point of the cells added at TT

This report is not generated. Its figures come from the JSON summaries of the runs named below. `reports/operating_point_tt.md` holds the study of INVx1, BUFx4f and AOI22xp5, whose choices stand.

`tools/operating-point-study` was started at commit dbb622e on NAND2xp5, OAI211xp5, XNOR2xp5 and MAJx2 in R, with its three repeats of four variants. The two KLU variants finished their first repeat. Both sparse variants were stopped after about 19 minutes, because each was still in the probe transients of MAJx2. One MAJx2 probe deck had then taken over 18 CPU minutes under sparse, with and without a nodeset, where all of MAJx2 took 171 CPU s under KLU. Its log shows gmin and source stepping failing and the transient fallback taking over, which did not happen under KLU. The study therefore gave no report of its own, and its rule for a choice is applied below to the summaries of the first repeat.

| Cell | Transients | KLU CPU s | KLU with nodeset CPU s | Fallbacks | Largest entry change |
|---|---|---|---|---|---|
| NAND2xp5_ASAP7_75t_R | 106 | 15.2 | 13.7 | 0 | under 0.5 % and 0.1 ps |
| OAI211xp5_ASAP7_75t_R | 424 | 137.3 | 141.6 | 0 | under 0.5 % and 0.1 ps |
| XNOR2xp5_ASAP7_75t_R | 212 | 72.5 | 68.1 | 0 | under 0.5 % and 0.1 ps |
| MAJx2_ASAP7_75t_R | 318 | 171.4 | 177.0 | 0 | under 0.5 % and 0.1 ps |

No nodeset saved 10 %, and no KLU deck fell back, so each of the four keeps KLU without a nodeset.

FAx1_ASAP7_75t_R was characterised twice with KLU, each time in a build folder of its own with an empty cache. The run with a nodeset used the tool of commit d4804b4 on 8 workers. The run without one used 4 workers and a tool built from the working tree just before that commit, whose time windows were the same and whose code differed only in how the probe results were read. Both ran 954 transients, and both needed the transient fallback at 213 points. Without a nodeset it took 1780.5 CPU s, with one 1756.1 CPU s, a saving of 1.4 %. Its sparse variants were not run.

FAx1 takes KLU with a nodeset all the same, because without one its L flavour does not run. In `make lib` at commit 9b00f49, the deck of FAx1_ASAP7_75t_L from CI to SN with A low and B high reached its operating point by dynamic gmin stepping and then stopped with "Timestep too small" at 1.44 ps, in every probe transient. The same deck with a nodeset of CON at 0.7 V and SN at 0 V ran all three probes. This is a choice for convergence, which the study's rule on CPU time does not make, and the study would report it as a disagreement.

The choice is made per cell base and was measured on R only. L and SL take the same choice.
