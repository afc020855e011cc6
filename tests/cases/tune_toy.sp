* band-pass toy that V_ctr does not move, for the centring search's cases (centre set by fres)
.param fres=200meg
vctl vctls 0 0.7
vqs0 q0 0 0
vqs1 q1 0 0
vqs2 q2 0 0
vsrc in 0 dc 0 ac 1
r1 in outp 20k
l1 outp 0 {1/(2*3.14159265*fres)^2/1p}
c1 outp 0 1p
vn outn 0 0
.control
.include ../../benches/tune.inc
.endc
.end
