# cells, flavours and corners that workingload characterises

[kit]
netlist = "$PDK_ROOT/nokit/netlist/asap7sc7p5t_28_{flavour}.sp"
liberty = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_{group}_{threshold}_{process}_nldm_*.lib*"
lef = "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"
osdi = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"

[flavour.R]
threshold = "RVT"

[flavour.L]
threshold = "LVT"

[flavour.SL]
threshold = "SLVT"

[corner.tt]
process = "TT"
vdd = 0.7
temperature = 25
models = "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"

# kit Liberty group of each cell
[cell.INVx1]
group = "INVBUF"
solver = "klu"
nodeset = false

[cell.BUFx4f]
group = "INVBUF"

[cell.AOI22xp5]
group = "AO"

[cell.OAI211xp5]
group = "OA"

[cell.XNOR2xp5]
group = "SIMPLE"

[cell.MAJx2]
group = "SIMPLE"

[cell.FAx1]
group = "SIMPLE"

[cell.NAND2xp5]
group = "SIMPLE"
