* HACIF calibration by the short route, quiet input
.param tone=0
.include cal.inc
