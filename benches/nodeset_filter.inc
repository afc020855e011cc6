* HACIF operating-point guide: the filter nodes at vcm, so the solver starts on the working state
* and not on the gyrators' common-mode latch (a valid but unwanted DC solution), and the bias and
* CMFB control nets near their working values, so that Newton converges without stepping.
* Each corner has its own supply, so the values follow vdd: fitted to the operating points of the
* centred filter at ss_cold, tt and ff_hot (doc/notes/operating_point.md)
.param ns_d={vdd-1.2}
.param ns_cm={0.575-0.54*ns_d}
.param ns_cmc={0.591+2.475*ns_d+3.61*ns_d*ns_d}
.nodeset v(xdut.xcore.a1p)={ns_cm} v(xdut.xcore.a1n)={ns_cm} v(xdut.xcore.b1p)={ns_cm} v(xdut.xcore.b1n)={ns_cm}
.nodeset v(outp)={ns_cm} v(outn)={ns_cm} v(xdut.xcore.b2p)={ns_cm} v(xdut.xcore.b2n)={ns_cm}
.nodeset v(xdut.xcore.vcm)={ns_cm} v(xdut.xcore.vbp)={vdd-0.610+0.41*ns_d} v(xdut.xcore.vbn)={0.419-0.46*ns_d}
.nodeset v(xdut.cma1)={ns_cmc} v(xdut.cmb1)={ns_cmc} v(xdut.cma2)={ns_cmc} v(xdut.cmb2)={ns_cmc}
