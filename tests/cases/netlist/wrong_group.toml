# cells.toml with BUFx4f pointed at the AO kit Liberty, which does not hold it

[kit]
netlist = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{flavour}.sp"
liberty = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_{group}_{threshold}_{process}_nldm_*.lib*"
lef = "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"
osdi = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"

[flavour.R]
threshold = "RVT"

[corner.tt]
process = "TT"
vdd = 0.7
temperature = 25
models = "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"

[cell.INVx1]
group = "INVBUF"
solver = "klu"
nodeset = false

[cell.BUFx4f]
group = "AO"
solver = "klu"
nodeset = true

[refinement]
bound_pct = 5.0
bound_ps = 2.0
share = 0.5
rounds = 2
