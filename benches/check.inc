* one check of the start-up body at time tchk: worst node common mode from vcm, and with the
* check tone its gain over the 0.4 us before tchk against the reference gain; with
* tmid, the output node's forced common mode 1 us before tchk, at the end of its forcing
.include cm.inc
if tone > 0 and vforce = 0
  let tgain = tchk - 0.4e-6
  meas tran vo_pp pp vo from=$&tgain to=$&tchk
  meas tran vi_pp pp vi from=$&tgain to=$&tchk
  let gain_chk = 20*log10(vo_pp/vi_pp)
  let gain80_db = min(gain80_db, gain_chk)
  let gain_err_db = max(gain_err_db, abs(gain_chk - gain_ac_db))
end
if tmid > 0
  let tforced = tchk - 1e-6
  meas tran e_forced find cma2 at=$&tforced
  let forced_mv = min(forced_mv, 1e3*e_forced)
end
