* {{title}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{solver}} noinit
.option itl1=100 itl2=50 itl4=20

vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{input_sources}}
xcell {{ports}} {{cell}}
{{loads}}

* optran sets noopiter, gminsteps and srcsteps to one dynamic step each and bounds the
* transient fallback for the operating point to 2 ns of simulated time
.control
optran 1 1 1 100p 2n 0
{{vectors}}
echo "@end"
.endc
.end
