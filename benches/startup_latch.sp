* HACIF recovery from a forced common-mode latch at the output node, both polarities
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* bench force, after a full power-up: 0.3 mA into each output side from 1.5 to 1.8 us drives
* a2 high and, through gB2, b2 low; 1 mA out of each side from 2.8 to 3.1 us (more than the
* node's 0.3 mA of PMOS sources) drives a2 low and b2 high; each is left alone, checked 1 us later
iforcep 0 outp dc 0 pwl(0 0 1.5u 0 1.51u 0.3m 1.8u 0.3m 1.81u 0 2.8u 0 2.81u -1m 3.1u -1m 3.11u 0)
iforcen 0 outn dc 0 pwl(0 0 1.5u 0 1.51u 0.3m 1.8u 0.3m 1.81u 0 2.8u 0 2.81u -1m 3.1u -1m 3.11u 0)
.param tone=25m
.param tone_on=1.2u
.csparam tstart=4.0u
.csparam tstop=4.1u
.csparam tmid=2.8u
.csparam tstep=800p
.csparam tone=25m
.csparam vforce=0
.include startup.inc
