* HACIF start-up from a supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
.param tone=0
.param tone_on=0
.csparam tstart=1.9u
.csparam tstop=2u
.csparam tone=0
.csparam tmid=0
.csparam tstep=1.6n
.csparam vforce=0
.include startup.inc
