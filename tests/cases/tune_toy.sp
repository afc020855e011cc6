* band-pass toy that V_ctr does not move, for the centring search's cases (centre set by fres)
.param fres=200meg
.param cmoff=0
vctl vctls 0 0.7
vqs0 q0 0 0
vqs1 q1 0 0
vqs2 q2 0 0
vsrc in 0 dc 0 ac 1
r1 in outp 20k
l1 outp 0 {1/(2*3.14159265*fres)^2/1p}
c1 outp 0 1p
vn outn 0 0

* node pairs and vcm for the working-state check, resonator 1 cmoff from vcm
.subckt toy_core cmoff=0
rvcm vcm 0 1k
voff a1x vcm {cmoff}
ra1p a1p a1x 1k
ra1n a1n a1x 1k
rb1p b1p vcm 1k
rb1n b1n vcm 1k
rb2p b2p vcm 1k
rb2n b2n vcm 1k
.ends toy_core
.subckt toy_filter cmoff=0
xcore toy_core cmoff={cmoff}
.ends toy_filter
xdut toy_filter cmoff={cmoff}

.control
.include ../../benches/tune.inc
.endc
.end
