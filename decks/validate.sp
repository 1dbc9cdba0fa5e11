* {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option method=gear reltol=1e-3 trtol=0.15 {{solver}} noinit
.option itl1=100 itl2=50 itl4=20
.param ramp_rise=10p ramp_fall=10p t1=20p t2=200p

vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{side_sources}}v{{input}} {{input}} 0 pwl(0 0 't1' 0 't1+ramp_rise' {{vdd}} 't2' {{vdd}} 't2+ramp_fall' 0)
{{driver}}
{{wires}}
{{receivers}}{{nodeset}}
* optran sets noopiter, gminsteps and srcsteps to one dynamic step each and bounds the
* transient fallback for the operating point to 2 ns of simulated time
.control
optran 1 1 1 100p 2n 0
{{points}}
echo "@end"
.endc
.end
