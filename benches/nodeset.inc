* HACIF operating-point guide for the filter in manual mode: the filter's own guesses, then the
* calibration blocks' inner nets
.include nodeset_filter.inc

* the calibration blocks' inner nets, off in manual mode: several connect only to devices that
* are off, so only leakage sets them, and Newton from 0 V fails there. The guesses and 100 MOhm
* from every node to ground together converge at every corner
.include nodeset_cal.inc
.option rshunt=1e8
