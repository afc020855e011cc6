* HACIF bench pins: bias current, V_ctr behind 10 kOhm, trim bits and calen behind 1 kOhm, output
* loads, and the logic's input on each resonator clock
ibias vdd ibias 50u
vctl vctls 0 0.70
rctl vctls vctr 10k
vqs0 qs0 0 0
vqs1 qs1 0 0
vqs2 qs2 0 0
bq0 qd0 0 v = v(vdd)*v(qs0)
bq1 qd1 0 v = v(vdd)*v(qs1)
bq2 qd2 0 v = v(vdd)*v(qs2)
rq0 qd0 q0 1k
rq1 qd1 q1 1k
rq2 qd2 q2 1k
cop outp 0 0.5p
con outn 0 0.5p
* manual mode: calen low
vcals calens 0 0
rcal calens calen 1k
* resonator clocks into the logic's inputs
cr1 r1clk 0 20f
cr2 r2clk 0 20f
