* centring and Q-trim search, shared by the filter benches
* The deck provides: source vctl (V_ctr at the pin's 10 kOhm), sources vqs0 vqs1 vqs2 (trim bits, 0 or 1),
* an AC source of 1 V differential open-circuit, and the output nodes outp outn.
* Leaves tune_v (V_ctr), tune_code, tune_fc (centre, Hz), tune_n (AC runs) and prints search_err_mhz,
* the centre error of the last AC run from its two measured -3 dB edges (1000 MHz when an edge is
* missing there or the run is off the working state, so that such a search fails its row), and
* state_cm_mv, the worst node common mode from vcm over the search's AC runs.

* state, made before any analysis so that it lives across the runs
let tune_v = 0.70
let tune_code = 3
let tune_fc = 0
let tune_err = 1e9
let tune_n = 0
let tune_pass = 0
let tune_target = 20*log10(0.168*15/2)
let tune_step_db = 1.3
let tune_g0 = 0
let tune_g0_ok = 0
let tune_gc = 0
let tune_glo = 0
let tune_ghi = 0
let tune_clo = -1
let tune_chi = -1
let tune_p = 0
let tune_off = 0
let tune_slope = 100e6
let tune_k = 0
let tune_done = 0
let tune_ok = 0
let tune_wide = 0
let tune_ran_wide = 0
let tune_va = 0
let tune_fa = 0
let tune_vnew = 0
let tune_best = 0
let tune_bestd = 1e9
let tune_c = 0
let tune_d = 0
let tune_b0 = 0
let tune_b1 = 0
let tune_b2 = 0
let tune_on = 1
let tune_good = 0
let tune_vgood = 0
let state_now_mv = 0
let state_cm_mv = 0
* working state: each node's common mode within 50 mV of vcm. The centred filter sits a few mV
* off it at every corner and the gyrators' common-mode latch hundreds of mV (doc/notes/operating_point.md)
let state_bound_mv = 50
if $?state_vcm = 0
  set state_a1p = xdut.xcore.a1p
  set state_a1n = xdut.xcore.a1n
  set state_b1p = xdut.xcore.b1p
  set state_b1n = xdut.xcore.b1n
  set state_b2p = xdut.xcore.b2p
  set state_b2n = xdut.xcore.b2n
  set state_vcm = xdut.xcore.vcm
end
* every AC run also keeps its operating point as a plot of its own, read by the state check
option keepopinfo
* the 30 AC runs of the search: the first centring ends by its 12th, the trim takes 2 to 8
let tune_cap = 12

* centre, trim at the centred V_ctr, centre again
while tune_pass < 3
  if tune_pass = 1
    * The gain at 80 MHz rises with the code by 0.9 to 1.5 dB a step at every corner and
    * mismatch sample, so the code nearest the target is one of the two about its crossing:
    * a guess from the centring's last run (code 0 at the same V_ctr), then a walk to the
    * crossing. A run off the working state falls back to all eight codes.
    let tune_off = 0
    if tune_g0_ok = 1
      let tune_c = 0
      let tune_gc = tune_g0
    else
      let tune_c = 3
      .include trim_code.inc
    end
    let tune_p = floor(tune_c + (tune_target - tune_gc)/tune_step_db + 0.5)
    let tune_p = max(0, min(7, tune_p))
    if tune_p <> tune_c
      let tune_c = tune_p
      .include trim_code.inc
    end
    let tune_clo = -1
    let tune_chi = -1
    if tune_gc >= tune_target
      let tune_chi = tune_c
      let tune_ghi = tune_gc
      while tune_c > 0 and tune_clo < 0 and tune_off = 0
        let tune_c = tune_c - 1
        .include trim_code.inc
        if tune_gc < tune_target
          let tune_clo = tune_c
          let tune_glo = tune_gc
        else
          let tune_chi = tune_c
          let tune_ghi = tune_gc
        end
      end
    else
      let tune_clo = tune_c
      let tune_glo = tune_gc
      while tune_c < 7 and tune_chi < 0 and tune_off = 0
        let tune_c = tune_c + 1
        .include trim_code.inc
        if tune_gc >= tune_target
          let tune_chi = tune_c
          let tune_ghi = tune_gc
        else
          let tune_clo = tune_c
          let tune_glo = tune_gc
        end
      end
    end
    * the nearer of the two, the lower on a tie within 0.01 dB
    if tune_clo < 0
      let tune_best = tune_chi
    else
      let tune_best = tune_clo
      if tune_chi >= 0
        if tune_ghi - tune_target < tune_target - tune_glo - 0.01
          let tune_best = tune_chi
        end
      end
    end
    if tune_off = 1
      let tune_c = 0
      let tune_bestd = 1e9
      while tune_c < 8
        .include trim_code.inc
        let tune_d = abs(tune_gc - tune_target)
        if tune_d < tune_bestd - 0.01 and state_now_mv <= state_bound_mv
          let tune_bestd = tune_d
          let tune_best = tune_c
        end
        let tune_c = tune_c + 1
      end
    end
    let tune_code = tune_best
    let tune_b2 = floor(tune_code/4)
    let tune_b1 = floor(tune_code/2) - 2*tune_b2
    let tune_b0 = tune_code - 2*floor(tune_code/2)
    alter vqs0 dc = $&tune_b0
    alter vqs1 dc = $&tune_b1
    alter vqs2 dc = $&tune_b2
    let tune_cap = 30
  else
    let tune_k = 0
    let tune_done = 0
    let tune_wide = 0
    while tune_done = 0
      alter vctl dc = $&tune_v
      * after a run that missed an edge, the same V_ctr over 10 to 300 MHz, as fine near 80 MHz
      let tune_ran_wide = tune_wide
      if tune_wide = 0
        ac lin 121 50meg 110meg
      else
        ac dec 400 10meg 300meg
      end
      let tune_n = tune_n + 1
      .include state_ac.inc
      let state_cm_mv = max(state_cm_mv, state_now_mv)
      let tune_on = 1
      if state_now_mv > state_bound_mv
        let tune_on = 0
      end
      let tune_g = db(v(outp)-v(outn))
      let tune_lev = tune_g*0 + vecmax(tune_g) - 3
      * -1 marks an edge that the measure did not find
      let tune_fl = -1
      let tune_fh = -1
      meas ac tune_fl when tune_g=tune_lev rise=1
      meas ac tune_fh when tune_g=tune_lev fall=last
      let tune_ok = 0
      let tune_g0_ok = 0
      if tune_fl > 0 and tune_fh > 0 and tune_on = 1
        let tune_ok = 1
      end
      if tune_ok = 1
        let tune_good = 1
        if tune_pass = 0 and tune_ran_wide = 0
          let tune_g0 = tune_g[60]
          let tune_g0_ok = 1
        end
        let tune_vgood = tune_v
        let tune_fc = (tune_fl + tune_fh)/2
        let tune_err = abs(tune_fc - 80e6)
        if tune_err < 0.05e6
          let tune_done = 1
        else
          if tune_k > 0
            if abs(tune_v - tune_va) > 1e-4
              let tune_slope = (tune_fc - tune_fa)/(tune_v - tune_va)
            end
            if tune_slope < 20e6
              let tune_slope = 100e6
            end
          end
          let tune_vnew = tune_v + (80e6 - tune_fc)/tune_slope
          let tune_va = tune_v
          let tune_fa = tune_fc
          let tune_k = tune_k + 1
        end
        let tune_wide = 0
      else
        let tune_err = 1e9
        if tune_on = 0
          * off the working state, the response steers nothing: back halfway to the last run
          * in that state, or stop where there is none
          let tune_wide = 0
          let tune_vnew = (tune_v + tune_vgood)/2
          if tune_good = 0 or abs(tune_vnew - tune_v) < 1e-5
            let tune_vnew = tune_v
            let tune_done = 1
          end
        else
          if tune_wide = 0
            let tune_vnew = tune_v
            let tune_wide = 1
          else
            * no edge pair even over 10 to 300 MHz: step 0.1 V towards the higher end of the
            * sweep, and take no slope from this run
            if tune_g[length(tune_g)-1] > tune_g[0]
              let tune_vnew = tune_v + 0.1
            else
              let tune_vnew = tune_v - 0.1
            end
            let tune_k = 0
          end
        end
      end
      if tune_done = 0
        if tune_vnew < 0.40
          let tune_vnew = 0.40
        end
        if tune_vnew > 1.00
          let tune_vnew = 1.00
        end
        * stop at the V_ctr end (after a wide run there if an edge is missing), or when the
        * runs are spent, on the last run's V_ctr
        if abs(tune_vnew - tune_v) < 1e-5
          if tune_ok = 1 or tune_ran_wide = 1
            let tune_done = 1
          end
        end
        if tune_n >= tune_cap
          let tune_done = 1
        end
        if tune_done = 0
          let tune_v = tune_vnew
        end
      end
    end
  end
  let tune_pass = tune_pass + 1
end
alter vctl dc = $&tune_v
let search_err_mhz = tune_err/1e6
echo "tune: V_ctr $&tune_v V, code $&tune_code, centre $&tune_fc Hz after $&tune_n AC runs"
print search_err_mhz
print state_cm_mv
