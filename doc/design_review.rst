Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand (headroom, range, stability and start-up at the worst corner,
the logic's sequences, run time) and reported only faults they could show. A second reading of
the plan and the specification added cases 16 to 18, and case 19 came from the first
calibration on transistors, which changed the lead network of the plan. Each row below states
the failing case, its severity, the fix taken and the run or test that covers it. Cases 20 to
31 come from the review of the first circuit on transistors, held after it first calibrated at
typical, and cases 34 to 39 from the review of the drawn core, held after every locked row was
met at tt, slow and fast without mismatch. A cover named
as pending is not built or not met yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Frequency at tt about 11 % low: a 1 pF output load (−4.8 %), compression in the Y→X path
       of cc_a reaching cc_b (−2.2 %) and 0.3 pF of parasitics on each state node (−1.5 %).
     - serious
     - Output load at most 0.1 pF, compression moved into the X→Z current path of cc_a, at most
       0.3 pF on v1 and v2 including the load, frequency budget 4 %.
     - ``cal.freq_err_pct`` at every corner (row ``frequency``)
   * - 2
     - A 30 Ohm driver for ``mid`` moves the threshold by 4 to 8 codes and w0 by −3 %, because
       three of the four resistor returns feed v2.
     - serious
     - Every element of the oscillator returns to ``mid``. The floating ICCII− cancels the signal
       current there, so ``mid`` is a passive divider and the fourth conveyor is removed.
     - ``startup.mid_ripple_mv`` (own row, at most 2 mV), ``mc.th_code``
   * - 3
     - The detector reads 40 to 110 mV low at 200 mV, because the followers conduct near the
       crest at about 3.5 times the replica's current, and a 1 us droop adds a 12 % sag.
     - serious
     - Replica at the followers' crest current density, droop 5 to 10 us, ``xa`` kept linear,
       threshold error at most ±10 mV.
     - own ``peakdet`` bench (row ``peakdet_threshold``), ``cal.amp_mv``
   * - 4
     - A model with only gains, X resistance, offset and compression comes out 12 to 35 % low
       against transistors at code 0.
     - serious
     - The model takes each conveyor's complex gain at w0 and the conductance and capacitance
       of v1 and v2, fitted from block sweeps at the corner.
     - ``model.amp_err_pct`` (pending: the model is not built yet)
   * - 5
     - At slow, the threshold code lands at 27 to 33, past 29, from loop delay, ``mid``
       coupling, cold switch resistance and mismatch.
     - serious
     - Lead cap Cl across R1 cancels the typical delay, ``mid`` is common to all elements, and
       the threshold is budgeted to codes 10 to 26.
     - ``mc.margin_lsb`` and ``mc.th_code`` (pending: the mismatch bench is not built yet)
   * - 6
     - One extracted and one schematic calibration plus 20 mismatch seeds of 55 us take about
       53 min of CI against 30.
     - serious
     - One calibration a corner on the configured netlist. Each mismatch seed is one
       ramp-started run that holds code 0 and then steps to two codes.
     - CPU time printed by ``.ci/run``
   * - 7
     - An NMOS-input StrongARM at 3.0 V, ss, −40 C sees its inputs below threshold and makes no
       decision in 500 ns. A second input pair at vref's level misses ±26 mV of gm ratio.
     - serious
     - PMOS-input StrongARM, vref entered by a sampling capacitor switched from vss to vref,
       input common mode 0.5 to 1.4 V.
     - own ``peakdet`` bench at each corner, ``cal.amp_mv`` at slow
   * - 8
     - en low for 5 us during bit 3 restarts the bias, decisions read low, the code ends at 7
       with a 312 mV swing, and done still rises.
     - serious
     - en and bias-good pass two-flop synchronisers, and loss of either clears done and
       restarts the search at code 0.
     - ``tb/quadosc_cal_tb.sv`` (pytest), ``logic.failures`` (pending)
   * - 9
     - With the threshold at 8 the reference code is 0 with no margin. With the threshold at 29
       the code 0 swing is 539 mV, past the input range at slow.
     - serious
     - Threshold between 10 and 26, reference code 6 ± 1 below it, code 0 swing at most 460 mV,
       conveyor input range ±0.55 V at slow.
     - ``mc.th_code``, ``startup.amp_init_mv`` at slow
   * - 10
     - With en low an unbiased ``mid`` and v2 float near 0 V, so the start is a 1.5 V overload.
     - serious
     - ``mid`` is passive and alive with vdd. Clamps hold v2 on ``mid`` and v1 50 mV above it
       until bias-good.
     - ``startup.t90_us``, ``startup.amp_init_mv``
   * - 11
     - Level shifters at 3.6 V with vddd 1.08 V, ss, −40 C have 0.26 V of pull-down overdrive,
       and with vdd up before vddd the latches power up at random and can release the clamp.
     - serious
     - lvlup outputs stay low while vddd is absent. Crossing runs and a run with vddd 50 us
       after vdd.
     - own ``lvl`` bench (run by ``make sim BENCH=lvl``)
   * - 12
     - C1 and C2 as one 13,200 um² device each break MIM.g (5,625 um² a device).
     - minor
     - Three 6.66 pF devices each, as repeated instances.
     - DRC once drawn (pending), ``cells/oscillator.sp``
   * - 13
     - THD of v1 near −44.5 dBc while cc_b reads a compressed ``xa``.
     - minor
     - Fixed by row 1.
     - ``cal.thd_dbc``
   * - 14
     - The supply current at code 0 leaves out 0.26 to 0.56 mA of class-AB signal current.
     - minor
     - Budget of 2.1 mA with the signal current and without the fourth conveyor.
     - ``startup.idd_ma`` (row ``supply_current``)
   * - 15
     - done at cycle 178 fails for a clock below 0.89 MHz or en more than 22 us after reset
       release.
     - minor
     - Ports state a 1 MHz clock and en high before reset release.
     - ``cal`` bench drives them so
   * - 16
     - Signed error figures pass one-sided limits however negative they are. A core 9 % slow
       reads −9 and passes "at most 6", and a search five codes low passes "at most 1".
     - serious
     - Every error figure is a magnitude, the worst over the window. The signed value is
       printed apart (``freq_err_signed_pct``, ``quad_err_signed_deg``).
     - ``tests/test_measure.py`` (a −9 % and a −8 degree case must read as large)
   * - 17
     - The mismatch bench reads the threshold under compression. At 200 mV the compression of
       4.5 % moves the read threshold six codes low, so a seed with a margin of 1 LSB reads 7.
     - serious
     - Growth rates are fitted only while v2 is below 20 mV, after a step to a code that decays.
       A seed with no decaying code in range fails.
     - ``mc`` bench (pending)
   * - 18
     - With vddd up first and vdd ramping for 1 ms, calibration runs on a half-risen supply,
       drops bits, and is never repeated once vdd is up.
     - serious
     - bias-good stays low until vdd is high enough for the conveyors, so the search starts
       only on a full supply and restarts if vdd sags.
     - ``bias`` bench with a slow supply ramp (own figure ``bgood_vdd_v``)
   * - 19
     - The lead network of the plan, one cap of about 0.6 pF beside R1, does not cancel the loop
       lag. The followers lag about 6 degrees each at w0, which put the threshold code near 43,
       and with one lead in the v2→v1 path the lag of cc_c stays in the v1→v2 path alone. The
       first calibration at tt read a quadrature error of 5.3 degrees, past the 5 degree row.
     - serious
     - Leads in both paths: 4.5 pF beside R1 for cc_a and cc_b, 1.8 pF beside R3 for cc_c, each
       behind 1 kOhm that keeps it off the follower's X node above 30 MHz, and 2.2 pF beside R4
       for the frequency pull of cc_a. The threshold code moved to about 16.
     - ``cal.quad_err_deg`` (row ``function_tt``), ``stab`` bench, ``mc.th_code``
   * - 20
     - The conveyors were linear over about ±0.2 V at slow, not ±0.55 V. The slow bias gave a 226 uA output tail, X clipped at −231 uA, X/Y read 0.757 at −0.5 V, and the code-0 swing reached 722 mV at fast.
     - serious
     - Input stages with split tails and rppd degeneration between the sources, output tails of 400 uA (280 uA at the slow bias), and a compressor that holds the code-0 swing. Static Y→X gain within 0.8 % over ±0.45 V at tt and 0.4 % at fast. At slow X meets its headroom near +0.42 V (8.8 %), which stays open.
     - own rows ``conveyor_gain_yx_swing``, ``conveyor_soft_gain_yx_swing``, ``conveyor_rx`` and their twins at every corner, ``startup.amp_init_mv``, ``thd`` row
   * - 21
     - The threshold code moved about 11 codes across the corners (8.7 at slow, 15 at tt, 20 at fast), because the compressor's linear term (1/rc less gm/2) did not track, and the followers' lag is a time while the period follows the passives.
     - serious
     - A compressor of two floating pairs whose linear terms cancel by device ratio (a fixed 4.4 to 4.8 % of 1/R2 over the corners), and degenerated input stages whose transconductance follows the rppd. The ``mc`` bench without mismatch reads 12.1 at slow, 14.0 at tt and 14.4 at fast.
     - own row ``threshold_code`` at tt, slow and fast
   * - 22
     - Seed 13 at slow read its threshold at 0.57 and did not start. The compressor's linear term was a difference of two large conductances set by three mirrors.
     - serious
     - The cancellation is now a device ratio. Under mismatch the DC offset of v2 raised the compressor's conductance with its square (a seed 66 mV off lost 5 codes), so both pairs are referred to the mean of z. The offsets of the degenerated input stages (small split tails) still leave a spread of about ±3 codes. The step to the bench's trial code kicks v2 past the growth window, so 6 of the 20 seeds cannot be read on the drawn core and 14 read 7.0 to 14.3. Ladder gate drivers that cut the kick to about a third read 18 of them, but moved a solver stop into the ``peakreal`` run at fast and were taken back. The two seeds still unread then have xa about 100 mV off ``mid`` from the X offset of cc_b (open; three recorded attempts, design notes, "Offsets of the split-tail stages").
     - locked rows ``mismatch_start``, ``mismatch_margin``; own row ``threshold_code_seeds``
   * - 23
     - A seed with its threshold at 3 starts at 141 mV and reads a margin of 3 LSB, yet no code reaches 200 mV.
     - serious
     - The ``mc`` bench prints the code that the calibration reaches, from the threshold and the code-0 swing (the square of the settled swing falls linearly with the code), and its distance from either end of the range.
     - own row ``calibrated_margin`` over the 20 seeds, ``tests/test_growth.py``
   * - 24
     - The tails' difference current left through the reference pins and moved ``mid`` by +114 mV at slow, and the detector bench drove xa and ``mid`` from ideal sources.
     - serious
     - The input stages now drain into the rails, so their reference pins carry no tail current. The conveyors' X offsets still reach ``mid`` through the Z outputs and R2, and the offset stays open. Long-channel tails and reference cut the X offset of one conveyor from 21 to 8.5 mV (one sigma, slow) but spread the seeds' thresholds, and were taken back (design notes, "Offsets of the split-tail stages"). The detector is read with the real cc_a, ``midgen`` and ``bias``.
     - own rows ``mid_offset`` and ``peakreal_threshold``
   * - 25
     - The ``stab`` and ``conveyor`` benches fed ideal bias currents and a 260 Ohm ``mid``, held R4 at code 0, left the detector off and kept a drifted copy of the passives.
     - serious
     - One ``oscillator_network`` subcircuit serves the oscillator and the ``stab`` bench, with the real ``bias``, ``midgen`` and ``peakdet`` in place, at codes 0 and 31. cc_a read 52.4 degrees at code 31, and its Miller capacitor is now 110 fF (62 degrees at every corner).
     - locked rows ``phase_margin_a/b/c``
   * - 26
     - At the crossings, ``lvlup`` rose to 3 V while vddd was absent (ff, 85 C, 3.0 V), the ladder was not monotonic at ss, −40 C, 3.6 V, and ``peakdet`` stopped on timestep too small.
     - serious
     - Each ``lvlup`` has a vddd detector that resets its latch while vddd is absent. The ladder has a series switch beside each bypass switch, so that every code has five switches on and each step is the rppd alone. The solver stops of ``peakdet`` are not removed (three recorded attempts).
     - ``make crossings`` and its table in ``doc/crossings.rst``; own rows ``level_shift_off``, ``r4dac_monotonic``, ``r4dac_dnl``
   * - 27
     - The ``cal`` run at slow ran past its 30 min limit, so four rows had no slow figure, while the comparator's decision is used in 8 of every 32 cycles.
     - serious
     - The logic strobes the comparator through a latch-based clock gate in the deciding cycles only, and the ``startup`` and ``mc`` benches hold the strobe low. The rest of the excess at slow was the sparse matrix's order, taken at an operating point where leakage sat below the pivot threshold; the ``cal`` deck's 1 pS shunt on every node keeps the order of tt and halves the run at slow.
     - CPU time of each bench in the README, ``cal`` under 20 min a corner
   * - 28
     - The leaf schematics were typed out by a script from device lists, with a label on every pin and no wires.
     - serious
     - Every leaf cell is drawn in xschem by hand as its only source, with wires on the signal paths, boxed and named sections and the reason for each size beside the device. The conveyors, the bias generator and the comparator have a symbol that sets their port order. The device lists and the script that typed them out are gone.
     - CI netlists the drawn cells; lvs of the drawn conveyors against their schematics in ``signoff/core.toml``
   * - 29
     - ``.ci/run`` installed Python packages with the system pip, which stops at externally-managed-environment.
     - minor
     - A virtual environment under build/, which ``make test`` and ``make cal`` also set up.
     - CI with the distribution's Python first on PATH
   * - 30
     - The supply order with vddd first and a 1 ms vdd ramp was never run on the whole circuit, and the logic bench never dropped bias-good alone.
     - minor
     - The whole-circuit run with vddd first and a 1 ms vdd ramp is a make target. On the split-tail conveyors it failed at tt: with en high from vdd = 1.65 V, the conveyors left their loops under the clamps, and at the release (vdd = 2.54 V) the oscillator fell into a second DC state that held at 3.3 V. The conveyors' currents are now switched on by bias-good, and the oscillator starts 0.44 us after the release. The swing then runs away to about 1 V at code 0 during the ramp, and the calibration ends at code 16 with the oscillator stopped (open, own row ``supply_order_start``). The logic bench drops bias-good alone in mid-search and after done.
     - ``make supply_order`` (recorded in ``doc/crossings.rst``), ``tests/test_logic.py``
   * - 31
     - ``mid`` rippled 12 to 41 mV at the corners against 2 mV.
     - minor
     - Not fixed. The DC currents of each branch into ``mid`` were measured, the 4 MHz ones were not. The ``conveyor`` bench reads an X→Z current gain of 0.982 to 0.985 at ``mid``, so about 1.5 % of each X current is left in ``mid``, which would account for the ripple. Output tails twice as long reach 0.992 in a sweep of one conveyor but lose the swing at slow.
     - own rows ``mid_ripple`` and ``conveyor_gain_xz``
   * - 32
     - The drawn conveyors put 73 fF of wiring on the gain node q against 4.5 fF estimated. On their extraction the threshold code rose to 18.4 at tt and 16.1 at slow, and the swing at code 0 ran away to 1.0 V at fast.
     - serious
     - The lead capacitor beside R3 is 1.2 pF in place of 0.3 pF, for 13.1 at tt and 11.0 at slow. At fast the step to the bench's trial code kicks v2 past the growth window, so the threshold is not read there (open). Rebuilt ladder gate drivers read it at 14.14, but were taken back (design notes, "Kick of the code step").
     - own row ``threshold_code``; locked rows ``frequency``, ``thd``, ``amplitude``, ``function`` on the extracted core; ``core_phase_margin`` in ``signoff/core.toml``
   * - 33
     - Magic's extraction has a device for each finger, and the ``cal`` run at tt on it did not finish in 30 min.
     - serious
     - The benches of the oscillator simulate the extraction with the fingers of each transistor merged into one device and every capacitor kept. This models the devices as the schematics do, and reads 0.6 degrees more follower lag than the finger-by-finger netlist (design notes, "Extraction finger by finger").
     - ``tests/test_merge_fingers.py``; the ``cal`` runs of CI and their CPU times in the README
   * - 34
     - The full-wave detector held the larger crest of v2 and xa against a replica from ``mid``, so the DC offsets of v2 and xa read one-sided and high. A seed with v2 106 mV below ``mid`` and xa 100 mV above it held a true 125 mV swing as high as a clean 215 mV sine, and two of six seeds calibrated at slow ended at 155 and 179.6 mV.
     - serious
     - The detector follows v2's upper crest alone and compares it with a replica whose gate sits on the mean of v2, so its reading does not depend on the DC of v2, and xa no longer reaches it. The threshold moves by at most 2 mV with v2 100 mV above or below ``mid``. The followers and their sinks are now nine times the area at the same W/L, which cut the follower pair's offset over the seeds threefold (design notes, "Follower offset over mismatch"), and the ``mc`` bench reads the detector once its replica has settled from the supply ramp.
     - own rows ``peakdet_threshold``, ``peakdet_offset_shift``, ``peakreal_threshold``, ``detector_error_seeds``; own ``cal_seeds`` rows over four seeds at slow
   * - 35
     - The hold fell at a fixed 0.2 uA and the bit was kept on any of 8 high decisions, so a trial whose swing died still read the restore phase's swing at code 0, and a calibration at the crossing ff, 85 C, 3.0 V with bcs passives ended at code 31 with the oscillator stopped. The benches fed ``ibias`` 12 to 12.9 uA through a resistor returned to vdd.
     - serious
     - The logic raises ``dump`` 8 cycles before each deciding window, and the detector's hold is pulled down then and recharges to the trial code's crest. Every bench feeds ``ibias`` 10 uA with its 10 MOhm source impedance returned at the pin's 1 V level.
     - ``tests/test_logic.py`` (dump placement, and every reference code); ``cal`` at every corner and over four seeds at slow; ``cal`` at the crossings (``make crossings``)
   * - 36
     - The compressor's conductance peaked near 0.5 V and fell beyond, so 7 of 20 seeds at slow ran to 485 to 645 mV at code 0 and a large limit cycle lived beside the small one at codes above the threshold.
     - serious
     - The compressor's second pair is five units of the first on a fifth of the swing, so its conductance rises to 0.8 V at every corner. The code-0 swing is 496 mV at fast, and some seeds at slow still reach a large, low-frequency state, whose cause was found in the input stages' tail headroom (design notes, "Large low-frequency state at slow"). The input pairs and their tails are now twice as wide, with a nulling resistor in each conveyor's Miller path to win back the lag (design notes, "Headroom of the input stages at slow", "Nulling resistor in the Miller path"), which took the seeds in that state from 6 to 2 of 20 in a design run. Every seed decays from code 0 at three codes above its threshold. The code-0 swing at fast and the two seeds stay open.
     - own rows ``compressor_monotonic``, ``code0_swing``, ``code0_swing_seeds``, ``code0_frequency``, ``decay_from_code0``, ``decay_from_code0_seeds``
   * - 37
     - The threshold had been lowered so that fast did not run away, and the code the search reached at slow sat near the bottom of the range (code 3 without mismatch, one seed one code from the end).
     - serious
     - With the new compressor the threshold reads 14.6, 12.5 and 15.6 at tt, slow and fast without mismatch (``mc``), and the calibration ends at codes 9, 5 and 12. Not fixed over the seeds: the compressor's small-swing conductance is twice as large at slow as at fast, so seeds below the nominal threshold at slow still reach codes near the bottom of the range, and a higher threshold would take the code-0 swing at fast further past 460 mV.
     - own rows ``threshold_code``, ``threshold_code_seeds``, ``calibrated_margin``, ``cal_seeds_code_margin``
   * - 38
     - ``mc`` read the threshold from the envelope growth after a code step, which kicked v2 past the fit's window, so 6 of 20 seeds at slow and the fast corner gave no value.
     - serious
     - The threshold is read from the conductance of the linearised loop at v2, at the rising zero of its susceptance, at nine codes, with no code step (design notes, "Threshold read from the loop admittance"). It read 12.99 at tt against 13.20 from the growth fit on the same circuit. The operating points at each code start from the seed's own resting state at code 31 (design notes, "Operating points from the seed's resting state"), so every seed gives a value, and the start from the supply ramp runs in the same bench.
     - locked ``mismatch_margin``; own rows ``threshold_code``, ``threshold_code_seeds``; ``tests/test_mismatch.py``
   * - 39
     - ngspice stopped now and then with "timestep too small" at comparator edges, from Newton overshoot in the kit's PSP without voltage limiting and retries that start from the failed iterate.
     - serious
     - ``trtol=1`` in the configuration's solver options. The ladder's gate drivers are not brought back, because no figure depends on the code step's kick any longer.
     - own ``peakdet_threshold`` at every corner; every bench of the CI run
   * - 40
     - The whole calibration at the crossings with low passives and a 3.0 V supply (ff, 85 C and ss, −40 C) ended 6.34 % and 6.51 % below w0, against the 6 % of the frequency row.
     - serious
     - Not fixed. C1 and C2 are the specification's 20 pF, so the error cannot be trimmed in them; it is the sum of the conveyors' X to Z gains below one, the load on v1 and v2 and the followers' lag, and the X to Z gain is the lever (design notes, "Frequency at the crossings with low passives").
     - ``cal`` at the four crossings (``make crossings``, ``doc/crossings.rst``); own row ``conveyor_gain_xz``
   * - 41
     - On one of 20 seeds at slow the comparator tripped about 38 mV early in the reading, so the calibration kept a bit at a 153 mV swing and ended at 153.5 mV; two more seeds ended at 170 and 178 mV.
     - serious
     - Not fixed. The detector read the swing within 3 mV on that seed; the comparator's 8/1 um input pair and its sampling network carry the offset (design notes, "Comparator offset on a seed"). A larger pair or an offset-cancelling comparator is the fix.
     - own row ``cal_seeds_amplitude`` (four seeds in CI); ``make cal_seeds`` (``doc/seeds.rst``)
   * - 42
     - Two of 20 seeds at slow calibrate into the large low-frequency state, at 555 and 588 mV and 16 to 17 % low in frequency, and on one of them that state lives 1.4 codes above the small-signal threshold.
     - serious
     - Reduced from 6 to 2 seeds in the ``mc`` bench by the wider input stages and the nulling-resistor compensation; the rest of the input stages' headroom at 3.0 V and −40 C is open (design notes, "Large low-frequency state at slow", "Headroom of the input stages at slow").
     - own rows ``code0_swing_seeds``, ``decay_from_code0_seeds``; ``make cal_seeds`` (``doc/seeds.rst``)
   * - 43
     - The detector reads v2's upper crest alone, so v2 and its mirror image trip 31 mV apart.
     - minor
     - Open: three full-wave forms met the row but worsened ``detector_error_seeds`` on the large-state seeds (design notes, "Full-wave reading of v2").
     - own row ``peakdet_mirror_shift``
