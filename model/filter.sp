* HACIF model bench: the filter's own search, response, operating points and two tones
.param tone=25m
.include ../benches/twotone.inc

.control
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn) v(vctr) v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.xcore.vcm)
+ v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p)
+ v(xdut.xcore.b1n) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(xdut.cma1) v(xdut.cmb1) v(xdut.cma2)
+ v(xdut.cmb2)
let model_vc = 0.40
let model_k = 0
.include ../benches/tune.inc

* response at the found point
ac lin 321 40meg 120meg
wrdata model_ac.txt v(outp)-v(outn)

* operating points at the found point and over the V_ctr range, for the block benches
while model_k < 8
  if model_k = 7
    alter vctl dc = $&tune_v
    echo "op point found"
  else
    alter vctl dc = $&model_vc
    echo "op point $&model_vc"
  end
  op
  print v(inp) v(inn) v(vctr) v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.xcore.vcm) v(xdut.xcore.gip)
  + v(xdut.xcore.gin) v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p) v(xdut.xcore.b1n)
  + v(outp) v(outn) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(xdut.cma1) v(xdut.cmb1) v(xdut.cma2)
  + v(xdut.cmb2)
  let model_vc = model_vc + 0.1
  let model_k = model_k + 1
end

* two tones, as in the im3 bench (benches/im3.inc)
tran 200p 1.5u 0 200p
linearize v(outp) v(outn) v(sp) v(sn)
wrdata model_im3.txt v(outp)-v(outn)
wrdata model_im3_in.txt v(sp)-v(sn)
echo "model two-tone record written"
.endc
.end
