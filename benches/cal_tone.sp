* HACIF calibration by the short route, a 50 mVpp differential tone at 80.5 MHz on the input
.param tone=25m
.include cal.inc
