HACIF design review
===================

The plan was reviewed before design by reading and arithmetic, and the plan was fixed. A
second reading added the cases R10 to R12, a reading of the landed benches R13 to R17, and the
first corner runs R18 to R20; R21 and R22 came with the time step and the layout. The self-tuning
plan was reviewed the same way (T1 to T5), and the landing of its analog side (V1 to V10). Each
row names the failing case, its severity, the
fix, and the bench, row or run that covers it. "Pending" rows are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The four main cells' IM3 adds in phase through the gyrators, so cells at -70 dBc give
       about -40 dBc for the filter, and the -64 dBc corner allowance gives about -34 dBc.
     - blocker
     - Filter IM3 = cell IM3 + 29.5 dB. Gain target 2 dB (31.5 mV per tone at each node). Cell
       at most -78 dBc at the typical null and -75 dBc at every corner and sample; negres at
       most -60 dBc.
     - Project row ``cell_im3`` on ``gm_im3`` at tt; rows ``im3`` and ``im3_mismatch``. The
       corner and sample rows of ``gm_im3`` are pending.
   * - R2
     - The 0.5 pF output load sits on resonator 2 alone, which then resonates 4.6 MHz below
       resonator 1; centring cannot close that, and the trim settles near kQ 0.8.
     - blocker
     - A 0.5 pF cap_cmim dummy at a1; other load differences between a1 and a2 balanced the
       same way.
     - Dummy in ``src/hacif.sp``, as NMOS gate capacitance: a cap_cmim dummy moved +-10 % with
       the capacitor corner against the fixed external load and left 0.94 MHz at ff_hot
       (``doc/notes/res_match.md``). Project row ``res_match`` (each resonator's own resonance
       with its real neighbours, ``res_match`` bench).
   * - R3
     - The least-ripple trim rule lands at kQ about 1.25 (gain 5.3 dB), and 3 bits with steps
       of 10 % cannot reach the corners.
     - major
     - Choose the code whose centred 80 MHz gain is nearest 20 log(gin / 2J), ties to the
       lower code; steps of about 13 %.
     - ``benches/tune.inc``; ``ac`` prints the code at every corner, and kQ from the
       response's shape (project row ``kq``, 0.85 to 1.2); the ``trim`` bench steps all eight
       codes at the centred V_ctr at every corner (rows ``trim_reach_lo``, ``trim_reach_hi``,
       ``trim_monotonic``).
   * - R4
     - The gyrator's common-mode latch is a valid DC state, and the subtracting wing raises the
       common-mode transconductance.
     - major
     - Feed-forward from a replica that includes the V_ctr device; common-mode transconductance
       at most 0.15 gm at both V_ctr ends; CMFB admittance at least 0.3 gm; a clamp in cmfb.
     - Project rows ``cm_dm_lo``, ``cm_dm_mid``, ``cm_dm_hi`` on ``gm_dc``; ``startup``; project
       rows ``startup_ibias_late``, ``startup_vctr_late`` and the forced-latch rows of R12.
   * - R5
     - startup and tran measured a filter that was neither centred nor powered up from zero.
     - major
     - Both search first, then one transient ramps the supply from zero at the found V_ctr and
       code.
     - ``startup``, ``tran`` (``benches/startup.inc``, ``benches/tran.sp``).
   * - R6
     - A cubic fitted over the whole DC sweep turns the fifth-order term into a false cubic at
       the null, and negres was missing from the model.
     - major
     - Fit over the node's two-tone peak range, for every cell type and negres; each product
       injected at its own node. The model also carries the common-mode beat, which the
       transistors showed to be of the same size as the cubic terms (``doc/notes/model.md``).
     - ``tests/test_model.py`` (a fifth-order cell within 1 dB of its closed form and a wide
       fit 20 dB off, four equal cells at +12.0 dB, negres on a tank against its closed form);
       row ``model_im3`` on the ``model`` bench; row ``model_im3_own`` with the planted fault
       ``tests/faults/gm_in_scale_decimal_point.patch``.
   * - R7
     - Breaking the CM loop with an L/C at the amplifier output removes its second pole and
       reads 86 degrees where the loop has about 38.
     - major
     - Tian's method at the CMFB control net, amplifier output loaded as in the filter.
     - ``cmfb`` bench (``hacif_core`` keeps each CMFB output and control apart), every node at
       V_ctr 0.40, 0.70 and 1.00 V. Cross-check: row ``cmfb_step`` on the same bench, the
       closed-loop overshoot after a common-mode current step at the node of least margin
       (at most 18 %, the second-order figure at 50 degrees; 8.0 % at worst, ff_hot,
       ``doc/notes/cmfb.md``).
   * - R8
     - The CPU budget left out runs, and two ring-downs broke the 6-minute cap.
     - minor
     - 100 ps maximum step; kick's late window at 0.6-0.7 us; a budget per bench.
     - Each bench timed at tt with ``signoff sim``; minutes in the README.
   * - R9
     - Read as i_L(v) - i_R(v), the wings would subtract Gm and add G''m.
     - major
     - Wings in parallel on the same input and output; only M9 takes the opposite input.
     - Project rows ``gm_wings`` (sign product of the wings' G''m is -1) and ``gm_wing_sum``.
   * - R10
     - The common-mode beat of the square term (2 and 160 MHz) modulates the next cell's gm;
       a feed-forward replica driven by the mean input removes none of it.
     - major
     - The replica is two half-cells, one on each input, so it copies the square term, and its
       mirror runs at L 0.25 um so that it still cancels at 160 MHz (filter IM3 at tt went from
       -41.9 to -50.4 dBc, ``doc/notes/gm_null.md``).
     - Rows ``im3`` and ``im3_mismatch`` on the assembled filter. Rows ``cell_im3_closed`` and
       ``cell_im3_closed_corners`` on ``gm_im3_closed`` (gm_main in a closed resonator with its
       CMFB, negres and gm_in): the 2 MHz beat circulating through the loop costs 4.3 dB of
       resonator IM3 at tt and 5.8 dB at ss_cold, and the cell referred from it misses -75 dBc
       at ss_cold (-74.7 dBc, pending; ``doc/notes/cm_beat.md``).
   * - R11
     - The tuning range is budgeted only where temperature offsets process; slow silicon at
       80 C with slow capacitors cannot be centred.
     - major
     - The first cut ended at V_ctr 1.00 V, 8.5 MHz off centre, at ss_cold and 80 C. The V_ctr
       device went from 2 to 8 times M1 (M8 re-sized for the null), negres was strengthened so
       that the trim stays inside its codes when hot, and the node capacitors were sized so that
       both crossings have about 6 % of Gm to their V_ctr end (0.89 V and 0.44 V,
       ``doc/notes/tuning_range.md``). No bias temperature compensation was built.
     - Project rows ``centre_slow_hot`` and ``centre_fast_cold`` on ``ac``.
   * - R12
     - The latched-state start-up test sets a1 high with the supply at zero, so the latch is
       erased before the supply rises.
     - major
     - Power up fully, force the output node high with current pulses (b2 follows low through
       gB2), release, check common mode and gain 1 us later; then force it low (b2 high) and
       check again. The same at V_ctr held at 0.40 and 1.00 V, where the 80 MHz gain after each
       release is compared with the same transient's gain before the forcing.
     - Project rows ``latch_release``, ``latch_release_gain`` and ``latch_forced`` (the force
       reaches at least 300 mV from vcm) on ``startup_latch``; ``latch_release_vlo``,
       ``latch_gain_vlo``, ``latch_release_vhi``, ``latch_gain_vhi`` on ``startup_latch_vlo``
       and ``startup_latch_vhi``; ``latch_gain_vlo`` is pending (its measure is too coarse 30 to
       40 dB below the passband, ``doc/notes/latch.md``).
   * - R13
     - The centring search preset both -3 dB edges to the ends of its sweep, so a missed edge
       counted as one: with both missed the centre read exactly 80 MHz and the search stopped as
       centred; with one missed the step came from a made-up edge (the first AC run at ff_hot,
       V_ctr 0.70 V, has its upper edge above 110 MHz).
     - major
     - ``benches/tune.inc`` marks a missed edge and never uses it: the same V_ctr is swept again
       over 10 to 300 MHz, and if an edge is still missing V_ctr steps 0.1 V towards the higher
       end of that sweep, with no slope taken from the run; at most 30 AC runs. Every filter
       bench prints ``search_err_mhz``, the centre error of the search's last AC run from its
       two measured edges, 1000 MHz when one is missing; ``ac.fc_err_mhz`` is the same figure.
     - Rows ``centre``, ``centre_slow_hot``, ``centre_fast_cold`` on ``ac``; project rows
       ``search_BENCH`` (at most 0.4 MHz) on each of the other 13 filter benches, and
       ``search_im3_mismatch`` over the eight samples; ``tests/test_tune.py`` runs the search on
       a toy band-pass centred at 200 MHz, at 500 MHz and at 80.1 MHz, none of which V_ctr moves
       (errors 120 and 1000 MHz, and 0.1 MHz after 30 AC runs).
   * - R14
     - No row showed that the IM3 benches' filter was alive and centred; at the eight mismatch
       samples no other bench runs, and a latched or detuned sample gives less node swing and
       so a better IM3.
     - major
     - The im3 benches write the source record and the small-signal response at 79 to 81 MHz
       of the same run; ``measure/im3.py --gains`` projects the source and output records on
       each tone and prints the worse difference from the small-signal gain,
       ``tone_gain_err_db`` (cases in ``tests/test_im3.py``).
     - Project rows ``im3_tone_gain`` and ``im3_tone_gain_mismatch`` (at most 1 dB), and
       ``search_im3`` and ``search_im3_mismatch`` (at most 0.4 MHz), at every corner and sample.
   * - R15
     - The filter benches' operating points needed source stepping at tt and fell back to
       ngspice's transient operating point at ff_hot (14 of the ac bench's 15 AC runs), and
       every AC run of the search is linearised about that point.
     - major
     - ``benches/nodeset.inc`` guesses the nodes, vcm, vbp, vbn and the four CMFB control nets
       from fits in the supply to the centred operating points of the three corners, and
       ``itl1=500`` lets Newton converge from there (``doc/notes/operating_point.md``).
     - Runs that back it are listed in ``doc/notes/operating_point.md``; signoff notes any
       transient fallback left.
   * - R16
     - The kick rows did not show that the filter was in its working state before the kick:
       a latched filter rings down as well.
     - major
     - ``benches/kick.sp`` prints the worst node common mode from vcm 1 ns before each kick
       (``benches/cm.inc``, shared with the start-up checks).
     - Project rows ``kick_alive_lo`` and ``kick_alive_hi`` (at most 60 mV).
   * - R17
     - ``latch_gain_vlo`` compared peak-to-peak values 30 to 40 dB below the passband, where the
       slow differential settling after power-up and after each force sat in the measure.
     - major
     - ``measure/latch_gain.py`` projects the source and output records of the held-V_ctr
       decks on the 80 MHz check tone, before the first forcing and before each check
       (``doc/notes/latch.md``; cases in ``tests/test_latch_gain.py``).
     - Project rows ``latch_gain_vlo`` and ``latch_gain_vhi`` on ``startup_latch_vlo`` and
       ``startup_latch_vhi``.
   * - R18
     - In ``benches/cmfb.sp`` a failed ``meas ph`` kept its preset 0, so a loop whose gain never
       falls through 1 (a latched node, a dead amplifier) printed 180 degrees and could never be
       the worst case. The loop at the a nodes at ff_hot with V_ctr 1.00 V has only 10.4 to
       12.6 dB of DC gain against 31 dB at tt.
     - major
     - The phase starts at -180 degrees before the measure, so such a loop counts as 0 degrees.
       A closed-loop step on the same bench cross-checks the margin.
     - Row ``cmfb_pm`` on ``cmfb`` (70.9 degrees at tt, 71.9 at ff_hot; 0 with the CMFB tail
       off in a scratch copy); ``cmfb`` and ``cmfb_loop`` at the crossings
       (``doc/crossings.md``). Row ``cmfb_step`` (5.4, 6.1 and 8.0 % at tt, ss_cold and
       ff_hot) and its planted fault ``tests/faults/cmfb_rz_long.patch``.
   * - R19
     - ``negres_dc`` set the node common mode to 0.6 + (vdd - 1.2)/6 (0.620 V at ff_hot) where the
       bias block gives 0.504 V, so its conductance (-137.9 uS at code 0 at ff_hot against
       -86.0 uS at the filter's common mode) and IM3 were not the filter's.
     - major
     - vcm comes from the bias block, as in ``gm_dc``. V_ctr is swept over 0.40 to 1.00 V in
       0.1 V steps and the worst is kept, which holds every corner's centring value without a
       search in the bench.
     - Rows ``negres_im3`` (-64.8 dBc at worst, ss_cold) and ``negres_monotonic`` (4.27 uS at
       worst) on ``negres_dc``; the crossings.
   * - R20
     - ``gm_im3`` drove the cell from ideal sources into 45 um capacitors and one CMFB at V_ctr
       0.60 V, so ``cell_im3`` (-81.6 dBc at tt) was a figure on a lighter load, and no corner
       had its own V_ctr.
     - major
     - The cell sits between two resonator nodes with their capacitors, CMFB, negres at the code,
       the next cell's input and a driving gm_main; the bench finds its own V_ctr and code from
       the resonator's loop gain and removes the driving cell's products
       (``doc/notes/cell_im3.md``). -81.4, -75.7 and -76.9 dBc at tt, ss_cold and ff_hot.
     - Rows ``cell_im3`` (tt, -78 dBc), ``cell_im3_corners`` and ``cell_im3_mismatch`` (-75 dBc);
       the last is pending (three of eight samples miss, -67.9 dBc at worst on the extracted
       cell; the spread follows node b's open low-frequency path in the bench, and three mends
       of the cell missed). The closed
       resonator: rows ``cell_im3_closed`` (tt, -79.4 dBc against -78) and
       ``cell_im3_closed_corners`` (-75 dBc; ss_cold misses at -74.7, pending).
   * - R21
     - The plan's 100 ps cap on the two-tone step made the im3 bench, at three corners and eight
       samples, the largest CPU item of CI, and the step had not been checked.
     - minor
     - The im3 and im3_big benches run at a 200 ps maximum step: against 50 ps their IM3 moved
       0.05 to 0.18 dB at tt, ss_cold and ff_hot (``doc/notes/time_step.md``).
     - Recorded runs in ``doc/notes/time_step.md``; rows ``im3``, ``im3_mismatch`` and
       ``im3_100mv`` run at that step.
   * - R22
     - Drawn in few wide fingers (every drawn finger is a simulated device), gm_main kept its
       total widths but not its currents: the kit's NMOS current per um rises with finger
       width, and the cell gave 2.34 mS (row at most 2.1) and -72.2 dBc; a quarter-size replica
       in narrower fingers left the common-mode ratio at 0.155 at both extreme corners.
     - major
     - Widths scaled back to the 1 um-finger currents and M8 re-nulled; the replica at half size
       in fingers as wide as the main ones; node capacitors 40.8 um for the extracted wiring
       (``doc/notes/layout.md``).
     - ``signoff/gm_main.toml`` (DRC, LVS, extraction, ``gm_cell`` on the extracted cell, the
       planted LVS fault); every row of ``signoff/hacif.toml`` with gm_main extracted in every
       instance.
   * - T1
     - The oscillation amplitude moves the oscillation frequency: Gm's describing-function change
       is 0.75 (a3/a1) A^2, so an unregulated swing of 60 to 150 mV a side moves it 0.09 to
       1.3 MHz, and a target set at tt misses another corner by 0.5 to 1.2 MHz; one-edge counters
       are +-1 count each.
     - blocker
     - ``calosc`` regulates the swing to 25 mV peak a side by a peak detector against a
       current-density reference on its tail; ``sq`` limits from 15 mV; both edges counted.
     - Rows ``osc_amplitude_lo``, ``osc_amplitude_hi`` and ``osc_offset`` on ``cal`` at every
       corner, both crossings (``_slow_hot``, ``_fast_cold``) and the eight mismatch samples
       (``_mismatch``); ``sq_duty`` and ``sq_edges`` on ``sq``. ``osc_offset`` at ff_hot and at
       the fast and cold crossing, and ``osc_amplitude_hi_mismatch``, are missed and stand in
       ``signoff/pending`` with their figures (``doc/notes/calibration.md``,
       ``doc/notes/calosc.md``).
   * - T2
     - A dead or late oscillator calibrates to a wrong code and still raises done: a symmetric
       netlist has no differential seed in a noiseless transient, and a margin read at the
       least-loss code leaves the lossy codes without oscillation.
     - major
     - Start-up margin at least 1.5 at code 0 and V_ctr 1.00 V; a one-sided kick from calen's
       own edge inside ``calosc``; count checks before the first and after the last bit in the
       logic.
     - Row ``osc_margin`` on ``osc_margin`` (every corner); the ``cal`` transient starts from
       the kick alone. The logic's count checks and their Icarus cases are not built yet
       (``signoff/pending``).
   * - T3
     - gm_in left on in calibration lets a tone on the input pull resonator 1: a 50 mVpp tone at
       80.47 MHz pulls the result 0.47 MHz low.
     - major
     - calen cuts both rails of gm_in, g12 and g21 (``src/gm_in.sp``, ``src/gm_cpl.sp``), and
       their devices stay on the nodes.
     - Row ``cal_centre_tone`` on ``cal_tone`` (a 50 mVpp differential tone at 80.5 MHz during
       the calibration transient); planted fault ``tests/faults/cpl_enable_tied_low.patch``
       (the coupling cells left on) caught by the same row.
   * - T4
     - The held code drifts off centre (0.13 MHz/C at ss, 25 to 29 MHz/V of supply), and at
       V_ctr 1.00 V the slow and hot crossing reaches only 82.1 MHz, 1.1 sigma of mismatch above
       80 MHz.
     - major
     - The calibrated centre at both crossings; a 2-bit coarse capacitance step, DAC
       coefficients that follow the filter and the datasheet's recalibration rule are not built
       yet.
     - Rows ``cal_centre_slow_hot`` and ``cal_centre_fast_cold`` (nominal sample). The drift
       rows, the coarse step and the crossings over the mismatch run are listed in
       ``signoff/pending``.
   * - T5
     - No CI deck runs the assembled loop, so a reversed code bus or an inverted calen passes
       every row; two transients a case do not fit the CPU budget.
     - major
     - One cal-mode transient a case with a V_ctr step halfway (the short route); one assembled
       ``hacif_tuned`` run with the logic through d_cosim.
     - The short route in ``benches/cal.inc`` (rows ``cal_centre`` and the cases above); its CPU
       in the README. The assembled run and its wiring fault are not built yet
       (``signoff/pending``).
   * - V1
     - Nets that only off devices touch: with calen low the inner nets of calosc, sq and sq_load;
       with calen high vfoot, vhead and the nets behind them in gm_in, g12 and g21. Leakage
       alone set them, the benches needed generated node guesses and 100 MOhm on every node, and
       operating points fell back to the transient one.
     - major
     - A small switch or a path to a rail, a bias or the common-mode tap on each such net, in the
       block's own file (``src/calosc.sp``, ``src/sq.sp``, ``src/sq_load.sp``, ``src/gm_in.sp``,
       ``src/gm_cpl.sp``); the node guesses of the blocks and the shunt removed. Each AC run and
       operating point of the search and of the cal decks checks the filter's working state. The
       guide guesses the calibration controls at their normal-mode levels and follows the kit's
       MOS corner as well as the supply (``tools/nodeset_fit.py``), which cleared the slow
       corner's fallbacks and let the slow, high-supply crossing converge.
     - Each net's driving-point resistance in ``doc/notes/defined_states.md``; the cut cells'
       rails and inner nets against vcm printed by ``res_cut`` (``doc/notes/cut_cells.md``);
       rows ``state_ac`` and ``cal_state_cm``; signoff's notes of the CI run in the README.
       Operating points that still fall back are listed in ``doc/notes/defined_states.md``.
   * - V2
     - The oscillation's offset from the normal-mode centre moves with process and supply:
       -0.368 MHz at ff_hot against -0.012 at tt.
     - major
     - The offset split into its parts at tt, ss_cold and ff_hot (``benches/offset_parts.sp``,
       ``benches/offset_mid.sp``, ``make offset-parts``). The largest part of its spread was the
       cut of g12 and g21: their feed-forward replica, drawn at the kit's minimum width, made
       each cell push common-mode current that the resonators' CMFB took from gm_main, and the
       cut moved that operating point. gm_cpl's replica at kff 1 (``src/gm_cpl.sp``).
     - Table "Parts of the offset" in ``doc/notes/calibration.md``; rows ``osc_offset`` and
       ``cal_centre`` at every corner, both temperature crossings and both supply crossings
       (``_fast_low_supply``, ``_slow_high_supply``); in the clean-clone CI run of 5c7e6bf all are
       met (``osc_offset_fast_cold`` -0.159 MHz at code 102; -0.210 MHz at code 103 in the run of
       b960753).
   * - V3
     - The SAR stops up to one code below the target.
     - minor
     - Withdrawn (see V6): the floor rule stays.
     - -
   * - V4
     - The V_ctr net's gate current behind the DAC's resistance offsets the centre: 0.41 uA at
       ss_cold.
     - major
     - The 0.41 uA was the benches' 100 MOhm shunt on the models' inner gate nodes; without it
       the pin draws nA. The short route drives V_ctr from vdac through the selector ``vsel``
       and measures the drop instead of assuming it.
     - ``vctr_pin_ua``, ``vctr_drop_cal_mv`` and ``vctr_drop_norm_mv`` printed by the ``cal``
       bench at every corner; the README's pin table. The drift rows that carry the drop over
       temperature and supply are listed in ``signoff/pending`` (``cal_drift``).
   * - V6
     - V3's nearer-count step would make met rows fail while the offset stands.
     - blocker
     - V3 withdrawn; the floor rule stays.
     - Rows ``cal_centre`` at every corner and crossing as they stand.
   * - V7
     - With vdac driving V_ctr the short route read unsettled lines and the wrong mode.
     - major
     - A code step in the cal transient; each window starts after V_ctr settles to 0.5 LSB and
       is paired with its mean V_ctr; each trial code's calibration V_ctr is the DAC's unloaded
       output less the drop measured in the first window; the final AC in normal mode with the
       DAC driving (``benches/cal.inc``, ``benches/cal_sar.inc``).
     - Rows ``cal_centre`` and ``cal_state_cm``; ``vctr_settle_lsb`` printed by the ``cal``
       bench; ``tests/test_cal_sar.py``.
   * - V8
     - A cut cell whose rails are merely tied can still couple the resonators: vfoot pulled to
       vss leaves g12's and g21's NMOS halves conducting.
     - major
     - Both rails and the cell's inner nets held at vcm in calibration, so that no device has a
       drain-source voltage (``src/gm_in.sp``, ``src/gm_cpl.sp``).
     - Row ``cpl_cut`` on ``gm_cpl_cut`` (every corner; at most 1 %); planted fault
       ``tests/faults/cpl_inner_to_vss.patch`` (the cut cell's inner nets held at vss, so that
       its cascodes conduct) caught by it. A fault with vfoot alone at vss no longer couples
       once the inner nets sit at vcm (``doc/notes/cut_cells.md``).
   * - V5
     - CI is over its budget of 200 CPU minutes, so a machine of 2 cores could not land it.
     - major
     - The trapezoidal rule at longer steps in the transients (power-up 1.6 ns, latch and tran
       800 ps, kick 200 ps, calibration 100 ps with KLU), the Q trim from a guess and a short walk,
       every filter node guessed in the AC benches, the model's block benches started from their
       netlist's operating point, each checked against the tighter setting on the rows it touches
       (``doc/notes/time_step.md``). Not built yet: merged decks with one search, and calibration
       blocks that settle sooner, which the short route's share needs.
     - The README's CPU budget from the clean-clone run of 5c7e6bf on two cores: 346.7 CPU
       minutes and 177.4 minutes of wall time, every row at its corners and samples (360.2 on
       eight cores in the run of 9d9f991); still over, listed in ``signoff/pending`` (``ci_cpu``).
   * - V9
     - 200 CPU minutes cannot close on V1 alone, and the parts still to come need their share.
     - major
     - The architecture's split of the 200 minutes (filter benches 95, block benches 20, model
       15, short route 40, assembled run 15, logic 10, drawn blocks 5) set beside each bench's
       minutes in the README's CPU budget. Not met yet: the short route took 151.2, the filter
       benches 122.2, the block benches 40.5 and the model 36.4.
     - The same run and pending line as V5.
   * - V10
     - At slow process, 1.08 V and 80 C the V_ctr range fails to centre some mismatch samples,
       and the README called rows met over samples run at tt alone.
     - minor
     - README and pending say so.
     - ``cal_coarse`` in ``signoff/pending``.
