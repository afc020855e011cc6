* HACIF start-up with the bias current 1 us after the supply
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* bench switch: holds the ibias pin at ground until 2 us (1 us after the ramp), 10 ns edge
vhold hold 0 dc 0 pwl(0 1 2u 1 2.01u 0)
shold ibias 0 hold 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=10 roff=1e12
.param tone=0
.param tone_on=0
.csparam tstart=2.9u
.csparam tstop=3u
.csparam tone=0
.csparam tmid=0
.csparam tstep=1.6n
.csparam vforce=0
.include startup.inc
