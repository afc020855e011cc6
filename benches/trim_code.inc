* HACIF Q trim: the gain at 80 MHz at trim code tune_c, at the V_ctr that the search holds
* Leaves the gain in tune_gc (dB) and sets tune_off when the run is off the working state.
let tune_b2 = floor(tune_c/4)
let tune_b1 = floor(tune_c/2) - 2*tune_b2
let tune_b0 = tune_c - 2*floor(tune_c/2)
alter vqs0 dc = $&tune_b0
alter vqs1 dc = $&tune_b1
alter vqs2 dc = $&tune_b2
ac lin 1 80meg 80meg
let tune_n = tune_n + 1
.include state_ac.inc
let state_cm_mv = max(state_cm_mv, state_now_mv)
let tune_gc = db(v(outp)-v(outn))
if state_now_mv > state_bound_mv
  let tune_off = 1
end
