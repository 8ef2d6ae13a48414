Plan review
===========

Before design work the plan was reviewed against the specification,
independently of its writing. Each reading worked concrete cases through the
plan at the worst corner and kept only faults that it could show with a
failing case. The plan was then fixed. This table keeps the result. No
requirement was eased.

A test or run marked *not built yet* comes with a later part, and the
finding stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - ff, 300 MHz: band 0 rails near 1.5 ns, below T/2, so the window
       sampler reads ``late`` and the search reports "above range" from band
       0. At about 490 MHz (tt) band 0 tops out inside the sampler's window,
       so lock asserts with vc below the pump's compliance.
     - serious
     - Band exhaustion and both out-of-range failures are decided by the vc
       window monitor (``vc_mon``, 0.6 and 1.3 V). Lock also needs vc inside
       the window. The sampler serves lock and loss of lock only.
     - ``vc_mon`` and its ``monitor`` bench. The ``model`` bench searches
       from reset with the logic at 300 and 600 MHz at every corner
       (``lock_time``, ``cold_start_600``), and the ``logic`` bench locks at
       300, 450 and 600 MHz and reports a 950 MHz reference as above range.
       The sweep from 300 to 600 MHz and the band-edge frequencies of the
       finding were not run.
   * - DR-2
     - Locked at 300 MHz in band 2, the reference steps to 600 MHz, so
       D = 2T. The detector and the window sampler see no error and lock
       stays asserted with taps T/4 apart.
     - serious
     - Harmonic check: tap2 and tap5 are sampled on ``ref_pd``; lock needs
       ``order_ok``, and a wrong reading while locked drops lock.
     - ``sampler`` and its ``clocks`` bench (``order_ok`` at D = T and 2T).
       ``logic`` bench: a step from 300 to 600 MHz while locked (loss of
       lock, relock at D = T) and band 3 forced at 600 MHz after a lock at
       300 MHz (lock never asserts). The planted fault that drops
       ``order_ok`` from the lock condition fails both cases.
   * - DR-3
     - A 400 MHz reference with cfg_clk at 25 MHz from the same source: a
       once-per-cycle toggle is sampled at the same level every time, so
       ``ref_lost`` fires on a running reference.
     - serious
     - The control-domain toggle flips every 16 control cycles and the
       timeout is 128 cfg_clk cycles (raised further by the second review).
     - ``logic`` bench with the reference at 600 MHz and cfg_clk at 10 and
       200 MHz: no ``ref_lost``. The 400/25 MHz pair was not run.
   * - DR-4
     - A self-clearing restart bit lasts 5 ns at 200 MHz cfg_clk and is
       missed by a 26.7 ns control clock in most writes.
     - serious
     - Restart crosses as a toggle with an acknowledge.
     - ``logic`` bench, 20 restart writes at random phases with cfg_clk at
       200 MHz: each gives a park and a new search.
   * - DR-5
     - The first band table gave 1.0 to 1.4 ns/V at the lock points; at
       300 MHz the bandwidth fell near 4 MHz nominal and under 2 MHz with
       tolerances.
     - serious
     - Geometric bands so that the relative gain, and with it K_line f_ref,
       stays near 0.7 per volt; 70 uA pump, 1 pF filter; I_cp scaled by band
       if measured gains differ.
     - The ``model`` bench prints the relative gain at 208 and 417 ps and
       the bandwidth rows at every corner. The pump was cut to 50 uA so that
       the 300 MHz bandwidth stays under 20 MHz at the fast corners.
   * - DR-6
     - With fixed currents from the constant-gm reference, the fixed share
       rises at 125 C while the controlled branch falls, and the band 0/1
       overlap goes negative at the slow corner.
     - serious
     - The fixed devices are biased from a replica of the controlled branch
       at a fixed control voltage, so the current ratio tracks process and
       temperature.
     - ``line`` bench prints the fixed-to-controlled ratio and the overlap
       at tt, ss, ff and the crossings.
   * - DR-7
     - The spacing row holds the worst of 30 x 8 spacings, about 3.5 sigma,
       and the tap buffers' mismatch was not budgeted.
     - serious
     - Spacing sigma held to 2.5 % including the buffers, with larger
       starving and fixed devices.
     - ``spacing`` bench at ss and ss_cold with its printed sigma. The
       300-sample make target comes with the drawn line.
   * - DR-8
     - A phase step reaches the detector at once and tap8 one period later.
       A Verilog-A line with no latency shows zero response.
     - serious
     - The model bench feeds the line a copy of the step delayed by one
       period; agreement is judged on vc once a cycle and on the tap8 error
       from the second cycle on.
     - ``loop`` bench: ``agreement_pct`` compares the tap8 error from the
       second cycle after the step, with the model's line fed the delayed
       copy.
   * - DR-9
     - CI time left out the D = T search in each mismatch sample and the
       planted faults' reruns.
     - minor
     - D = T interpolated from three short transients; faults aim at short
       benches; the transistor loop runs by count.
     - The loop bench runs a fixed count of cycles. CI time is recorded in
       the README.
   * - DR-10
     - A tap buffer into 50 fF takes about 0.2 mW, not 0.15 mW.
     - minor
     - Budget corrected to 3.5 mW; the reference-path replica load is
       dropped and n0 carries an unloaded tap buffer.
     - ``buffers`` bench (power of one tap buffer); ``loop`` bench (power).
   * - DR-11
     - A 250 ps reset pulse at ss gives 27.5 ps of static phase error
       budget.
     - minor
     - The reset pulse is held to 150 to 200 ps at every corner.
     - ``detector`` bench prints the pulse width at tt, ss and ff.
   * - DR-12
     - D_min at park is about 0.8 ns at ff, not over 1 ns.
     - minor
     - Release is retimed on ``ref_pd`` with a clock-to-output under
       0.4 ns, before the next ``fb_pd`` edge.
     - ``loop`` bench prints ``first_event_dn`` (the detector's first
       event after release is a down pulse, from a short transistor run
       that starts 150 ps short of T); ``clocks`` bench prints the release
       delay.
   * - DR-13
     - At ss band 3 reaches about 6 ns, so a 200 MHz reference can lock.
     - minor
     - The logic bench's failure case runs on the typical model; the
       datasheet states 300 to 600 MHz as the guaranteed range.
     - ``logic`` bench at 200 MHz on the typical model: ``fail`` is set
       and stays set.

Second review
-------------

A second reading of the plan and the specification worked six more cases
by hand. Each was then checked against what is built. Where the part is not
built yet, its rule is written here and the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - SR-1
     - tt, 300 MHz: bands 0 and 1 run out and band 2 is kept only 2 % from
       its slow end, so vc settles near 0.63 V. A supply rise to 1.89 V or a
       warmer die makes the cells faster, vc falls, the vdd-derived 0.6 V
       threshold rises, and lock drops during traffic although the phase
       was right.
     - serious
     - Rule for the search: a band is kept only if vc settles above the
       lock-loss threshold by a drift margin, and band overlap must cover
       the supply and temperature drift after lock.
     - ``model`` bench at every corner (``drift_hold_600``,
       ``drift_hold_300``) and the ``logic`` bench's drift cases at tt.
   * - SR-2
     - The monitor's thresholds come from a divider on vdd, so at ss
       (1.71 V) the upper trip is near 1.24 V and its release lower still,
       while the delay rows were taken over a fixed 0.6 to 1.3 V. A line
       that meets ``delay_fast`` at 1.3 V can leave vc_high set at the end
       of the search window at 600 MHz.
     - serious
     - The ``line`` bench now carries the monitor and the bias, measures
       the monitor's trip and release points in the same run, and takes
       every band over the low trip to the high release, hysteresis
       included. vc falls from park during a search, so that is the window
       the logic sees.
     - ``line`` bench at every corner (``low_trip_v``, ``high_release_v``
       and the band rows) and the ``model`` bench's cold start at 600 MHz
       (``cold_start_600``).
   * - SR-3
     - 571 MHz with band 0 just short of T: at the lowest bandwidth vc
       crosses 0.6 V after the search window has closed, so lock and fail
       both stay low, or lock asserts and drops forever in band 0.
     - serious
     - Rule for the logic: until lock, vc_low moves to the next band at
       any time; after a vc_low loss of lock the search continues from the
       next band; failure is reported if no lock follows within a set time.
       The logic moves on after a late vc_low and after 4 W control cycles
       in a kept band without lock.
     - The rules are in ``band_search`` and the reset test walks the
       states. No bench case forces a vc_low after the window yet, so the
       case stands in ``signoff/pending``.
   * - SR-4
     - The reference stops while locked. The lock pin is a control-domain
       register with no clock, so it stays high through the outage while
       STATUS reads unlocked.
     - serious
     - Rule for the logic: ``ref_lost`` clears the lock output
       asynchronously and holds it low until the restarted search locks.
     - ``logic`` bench: the reference stops while locked, the lock pin falls
       within the 512 cfg_clk cycles of the watchdog, and the loop relocks
       when the reference returns.
   * - SR-5
     - A single retiming flop on ``pd_en`` can go metastable and release
       the detector after the next ``fb_pd`` edge, so it pairs the wrong
       edges and pumps up every cycle.
     - serious
     - Two flops in series on ``ref_pd``, both reset at once by
       ``pd_en_a``; the detector is released from the second.
     - ``sampler`` (built); ``clocks`` bench prints the release delay.
   * - SR-6
     - At 200 MHz with cfg_clk at 200 MHz the control toggle's level and
       the 128-cycle timeout are both 640 ns, so ``ref_lost`` fires on a
       running reference and restarts the search forever.
     - serious
     - Rule for the logic: a timeout of at least 512 cfg_clk cycles; the
       200 MHz failure case runs with cfg_clk at 200 MHz and checks that
       ``fail`` stays set.
     - ``logic`` bench: 200 MHz with cfg_clk at 200 MHz, ``fail`` held for
       10 us with no ``ref_lost``.

Review of the first transistor loop
-----------------------------------

The first loop (every block transistors, schematic, locked at 600 MHz at
tt, ss and ff) was read as a design review, with extra runs of the line
bench at the temperature crossings and of the locked loop under a supply
step. The limits gained two corners from it: ss at 1.71 V and -40 C
(``ss_cold``) and ff at 1.89 V and 125 C (``ff_hot``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - FL-1
     - Line bench at ss, 1.71 V, -40 C: band 0 tops out at 219.6 ps, over
       the 208 ps of 600 MHz. At ff, 1.89 V, 125 C band 3 reaches only
       322 ps, under 417 ps, and bands 2 and 3 do not overlap.
     - serious
     - Both line currents are set by a voltage across res_high_po: vc for
       the controlled one, vdd/2 for the fixed one. A project row held the
       fastest band to 185 ps on the schematic, for extraction; since the
       line is drawn it holds the extracted line to the same 185 ps.
     - ``line`` bench on the extracted line at all five corners
       (``delay_fast``, ``delay_slow``, ``band_overlap``,
       ``delay_fast_margin``).
   * - FL-2
     - A supply step from 1.71 to 1.89 V on the locked loop at tt moved the
       line delay by -1.4 % for each 1 % and took vc under the monitor's
       window.
     - serious
     - Resistor-set currents, the fixed one scaled to vdd. Project rows hold
       the supply sensitivity at both lock points to 0.5 % for 1 % at tt.
     - ``line`` bench (``supply_sensitivity_600`` and ``_300``). The
       600 MHz row is still missed and stands in ``signoff/pending``. The
       ``model`` bench ramps supply and temperature while locked
       (``drift_hold_600`` and ``_300``).
   * - FL-3
     - At tt, 600 MHz locked in band 0 only 39 mV above the monitor's low
       trip.
     - serious
     - The search keeps a band only if vc settles inside an inner pair of
       trip points; band overlap must cover twice the drift. With the new
       line, 600 MHz lies in band 1 at tt, near mid-window.
     - The ``model`` bench's search keeps a band only with vc inside the
       inner trip pair, and its drift rows hold the lock at every corner.
   * - FL-4
     - Band 3's slow end at ss, -40 C outran the line bench's transient.
     - serious
     - The line bench takes each band at the window's two ends, with each
       stop time from the delay before it and one longer retry. The tuning
       sweep is the ``make tuning`` target.
     - ``line`` bench at all five corners.
   * - FL-5
     - Five corners would take CI past an hour.
     - serious
     - The line bench keeps only the monitor's trips and the band ends; the
       drift at the lock points moved into the model's block measurements,
       so the planted decoder fault reruns the short bench.
     - CI's wall time and each bench's are in the README.
   * - FL-6
     - The wrap gap tap8 to tap1 carries the whole static phase error.
     - moderate
     - Design target 10 ps of static phase error; the loop bench prints the
       closed-loop spacing with the wrap gap.
     - ``loop`` bench (``spacing_nominal_pct``) beside the ``spacing``
       mismatch bench. The 10 ps target is missed at tt (14.7 ps) and
       ss_cold (14.6 ps).
   * - FL-7
     - 8 to 12 ns bias poles beside the loop bandwidth overshot the first
       lock transient.
     - moderate
     - The bias amplifier drives the starving gates directly; vc reached
       vcp with about 60 MHz and vcn with about 47 MHz of bandwidth at tt
       in a scratch AC run of the bias with a line as its load. The lock
       transient at tt no longer overshoots. The model carries the rest.
     - The model carries the pole (``bias_tau_ns`` from a vc step into the
       bias at each corner). ``loop`` bench, ``model_agreement`` at every
       corner.
   * - FL-8
     - The transistor loop takes its band from a table.
     - moderate
     - The band comes from the model's search at the corner. The logic
       runs through d_cosim in the loop bench's settling run on the model
       with a preset start, and the transistor run holds its pins in that
       band.
     - ``loop`` bench at every corner.
   * - FL-9
     - The detector's reset pulse is 221 ps at ss and about 294 ps at ss,
       -40 C.
     - minor
     - The reset timer charges through res_high_po into the sensing gate,
       and each output rises two inverters after its flop, so the gate
       delay that slows the timer at ss also delays the pulse's start.
     - ``detector`` bench at all five corners (``detector_pulse``). At
       the crossings of passives against transistors the pulse runs from
       127.9 to 242.7 ps, and that case stands in ``signoff/pending``.
   * - FL-10
     - At ss, -40 C the loop settled at vc 1.304 V, above the monitor's
       high trip, and the bench called it locked.
     - moderate
     - The bench's locked figure also needs both monitor flags low over the
       transistor run, and the logic's lock flag held with vc inside the
       outer trips over the end of the model's settling run.
     - ``loop`` bench (``window_ok``, ``settle_locked``) and its tests.
   * - FL-11
     - ``make setup loop`` stopped before its plot when a row was missed.
     - moderate
     - ``make loop`` draws the plot whenever the run left its data, then
       exits with the run's status.
     - The README's commands on a fresh clone.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - RV-1
     - A resistor-set bias on res_xhigh_po keeps a spread near 2 from
       ss_cold to ff_hot; an amplifier forcing vc onto an NMOS replica's
       source leaves its drain under its source.
     - serious
     - res_high_po, and an amplifier that drives a PMOS replica's gate.
       Its two input pairs cover vc from 0.5 to 1.35 V at every corner.
     - ``line`` bench at all five corners.
   * - RV-2
     - A drift margin does not fit a band table drawn without it.
     - serious
     - The band table follows from the margin; the line bench prints the
       supply sensitivity and the temperature coefficient at both lock
       points at every corner.
     - ``line`` bench (``supply208_pct_per_pct``, ``tc208_ppm_per_k`` and
       the 417 ps pair). The figures give a drift of 7 to 10 % of delay.
       With the third bias of TR-2 adjacent bands overlap by 8.9 % or more
       between the inner trips at every corner (``inner_overlap``, line
       bench on the extracted line, CI run of bdd3290), and the
       ``model`` bench's drift runs at 300 and 600 MHz and at the band edge
       with the least margin hold lock at every corner.
   * - RV-3
     - The logic cannot apply the margin with two flags, and a supply-only
       drift run cannot see it.
     - serious
     - An inner pair of monitor trip points for the search; the drift run
       ramps temperature with supply.
     - ``monitor`` bench (all four trips at every corner), the search rule
       in the logic, and the drift rows of the ``model`` bench.
   * - RV-4
     - Running the logic in the transistor loop erases the preset start.
     - serious
     - A preset-start field in CTRL, also settable as the register's reset
       value (``CTRL_INIT``), so the preset vc survives reset.
     - The ``loop`` bench's settling run on the model starts this way at
       every corner; the reset test checks the preset reset values.
   * - RV-5
     - The transistor loop was budgeted below its measured cost.
     - serious
     - The full run of about 200 cycles cost 8.7 CPU-seconds a cycle with
       the logic through d_cosim, over 30 minutes a corner under CI load, so
       every corner takes the specification's two runs: the settling on the
       model with the logic, and 44 cycles of the transistor deck started
       at the fitted line's D = T, with the 100 ps step.
     - ``loop`` bench wall time in the README.

Findings of the extraction
--------------------------

The drawn line was extracted by Magic (capacitance only) and put back into
every line, spacing, model and loop bench. These findings come from the
first drawn line and from the CI runs on the extracted line.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - EX-1
     - The first drawn line reached 191.5 ps a cell in band 0 at ss_cold,
       over the project's 185 ps, with about 3 fF of wiring on each mid
       node and line node. At ss_cold each femtofarad there costs about
       6 ps a cell.
     - serious
     - The inverter devices and band switches are drawn as two fingers
       around one drain on mid or out, and the inverter's columns stay on
       li. The extracted line now reaches 180.2 ps at ss_cold, 14 to 20 %
       slower than its schematic in every band.
     - ``line`` bench of ``signoff/vcdl.toml`` (``delay_fast`` and the
       slowdown of each band at each corner) and of
       ``signoff/kotlane.toml`` (``delay_fast_margin``).
   * - EX-2
     - Band overlap at ss fell from 13.4 % on the schematic with wire
       estimates to 11.5 % on the extracted line, against the 10 % row.
     - moderate
     - None yet; the margin is recorded. The band loads are sized on the
       schematic, and the crossing at ss with res and cap low already
       misses the row on the schematic.
     - ``line`` bench (``band_overlap``) at all five corners.
   * - EX-3
     - A spacing sample at ss moved 3.39 ps between its two measured edges
       after six cycles of settling, over the bench's 0.2 % of T, so the
       row was not measured.
     - moderate
     - The settling run lasts eight cycles; the bound is unchanged.
     - ``spacing`` bench, 30 samples at ss and ss_cold.
   * - EX-4
     - The model's fit, the band kept by the search and the loop's
       figures move with the slower line.
     - minor
     - The model is fitted from the extracted line at each corner, so the
       loop is designed from the measured gain; the search keeps the same
       bands at 600 and 300 MHz as on the schematic, with vc 7 to 84 mV
       higher at 600 MHz.
     - ``model`` and ``loop`` benches at all five corners; every loop
       row holds.

Third review: the loop on the extracted line
--------------------------------------------

The third review ran the landed design at 10d73f0 outside CI: the model's
search from reset at band-edge references, long transistor runs from the
preset, a fast supply step and a clean-clone CI run with its CPU time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - TR-1
     - ss, extracted line, the RTL from reset: no lock at 533 to 538 MHz
       and 386 to 390 MHz. The faster band holds D = T only under its inner
       low trip, so the search leaves it, and the slower band needs vc above
       the high release, where it never locks.
     - serious
     - A trial that ends with vc_high set, after the faster band was left on
       vc_in_low alone, parks and returns to that band and keeps it without
       a second trial. STATUS bit 7 (``margin_low``) reports a lock outside
       the inner pair. The memory clears when the returned band fails, so
       the search cannot cycle. The Python search rules follow the RTL.
     - ``model`` bench at every corner: searches from reset at the band
       edges of the corner's own fit and at 533 MHz (``band_edge_search``,
       ``band_edge_rules``, ``band_edge_margin_bit``), and the drift case
       at the locked reference with the least margin (``drift_hold_edge``).
       ``logic`` bench case ``band_edge``. RTL tests of the rule in
       ``tests/test_rtl.py``, and tests of the Python rules in both orders.
   * - TR-2
     - No band holds D = T inside the inner pair over 375 to 391 and 519
       to 538 MHz at ss, and in narrower gaps at tt and ff_hot. The inner
       overlap was -20.7 % at ss.
     - serious
     - Fixed in the third attempt (design failure note on the inner
       overlap). One fixed replica current is taken out of the controlled
       current, and the bias amplifier's tails carry 20 uA, so the bias
       pole is about 3 ns. A smaller fixed share fell short, and the second
       attempt's band-edge misses came from a fault in the loop model's
       detector (design failure note on the model detector held set) and
       from the slower bias pole. The logic bench takes its below-range,
       forced-band and band-edge references from the fitted tables.
     - ``line`` bench at every corner (``inner_overlap``, at least 2 %, and
       ``delay_slow_margin``, at least 435 ps), and the ``model`` bench's
       band-edge sweep and ``drift_hold_edge`` at every corner.
   * - TR-3
     - The clean-clone CI run used 353 CPU-minutes, about three hours on
       two cores against CI's two-hour limit.
     - serious
     - Shorter runs with every row, corner, sample and fault kept: the
       spacing bench takes two settled points in one ngspice session with
       a looser tolerance while it settles, the drawn line's bench takes
       band 0's fast end only, searches that lock end by count and take
       edges in 1 ps steps, the line benches measure the trips on the
       monitor alone, the loop, table and line decks use KLU, the pump's
       pulse run gates nothing and left CI, the faults rerun one corner of a
       short bench or an RTL test, and the two configurations run one after
       another (design failure note on the CI budget).
     - ``/usr/bin/time`` over ``.ci/run`` on a clean clone, with the budget
       by bench in the README.
   * - TR-4
     - The model's agreement row divided the largest difference of the two
       tap8 step responses by the 100 ps step. A DLL's response is one
       cycle of error and a tail of about 5 ps, so any model with a tail
       under 20 ps passed; the peaks were 21 to 43 % of the transistors'.
     - serious
     - ``agreement_pct`` is the worse of two parts over 32 cycles after the
       step, each the largest difference as a share of the transistors'
       largest response: vc read once a cycle between the pump's pulses,
       and the tap8 error summed over the cycles. Each response is taken
       less its own run's trend. The transistor run starts settled (RV3-4).
       Where the model misses, the model is mended and each attempt is
       recorded (design failure note on the model's step response).
     - ``loop`` bench at every corner (``model_agreement``). It now fails
       at four corners and stands in the pending list with three attempts.
   * - TR-5
     - The model's line came from one edge out of the DC state, up to 5 %
       off the running line, and its detector and pump carried no offset,
       so its static phase error was 3 to 9 ps short of the transistors'.
     - serious
     - The fit scales its DC table by the running line's delay at four
       points (design failure note on the line tables), measures the
       detector and pump's charge per cycle against error on transistors,
       and delays the model's feedback input by the skew that puts its zero
       of charge on the transistors' offset. The search rules take the lock
       point at D = T plus that offset.
     - ``model`` bench at every corner (``table_error``, at most 1 %, the
       running transistor line at the fitted D = T at 600 and 300 MHz), and
       the ``loop`` bench's ``model_spe_ps`` beside ``spe_signed_ps``.
   * - TR-6
     - A 5 % supply step in 10 ns at tt took the tap8 error to 86.4 ps
       against a 90.2 ps window. The model took supply as an instant static
       factor with constant trips and windows, and its comparators switched
       at once where the monitor's take 15 to 30 ns at a search's slew.
     - moderate
     - The loop bench steps the whole transistor deck at tt after the step
       response and judges the peak against the window at the stepped
       supply. The model's line has a curvature and a high-pass supply term
       fitted on the running transistor line, its monitor trips follow the
       supply, and each comparator carries its delay at 4 mV/ns.
     - ``loop`` bench at tt (``supply_step_margin``, at least 20 %), the
       ``model`` bench's ``model_supply_step_peak_ps`` at every corner
       (gates nothing), and ``make supply-step`` for the step up and the
       other corners, run outside CI at tt, ss_cold and ff_hot (no figure
       at ff_hot, where the peak falls after the run's 16 cycles).
   * - TR-7
     - A single CTRL write of 0x3F over 0x01 could start band 0, and a
       LOCKCFG write could give mixed fields for a cycle. With a skew
       model in the synchronisers the old RTL started 13 of 20 such writes
       in band 3.
     - moderate
     - The fields and the restart cross as one word on one toggle with an
       acknowledge, and the restart acts one edge after the word is taken.
       A write of the fields alone uses the same handshake.
     - ``logic`` bench case ``ctrl_writes`` (20 writes at random phases with
       cfg_clk at 200 MHz) and the RTL test of the crossing.
   * - TR-8
     - No bench forced a vc_low after the search window.
     - moderate
     - None needed in the RTL. The bench overrides the monitor flag once
       the window has closed.
     - ``logic`` bench case ``vc_low_late``: the search moves on from the
       kept band.
   * - TR-9
     - The 10 MHz watchdog case ran 20 us against a 51.2 us timeout.
     - minor
     - The watchdog runs in an RTL bench without the loop model, 640
       cfg_clk cycles at 10 and at 200 MHz, with the reference running and
       stopped.
     - Icarus cases of the ``logic`` bench, counted in its failures.
   * - TR-10
     - After a loss of lock on vc_low the search restarted from band 0.
     - minor
     - A loss of lock with vc_low set continues with the next slower band
       (band 3 fails). Any other loss restarts from band 0 or from the
       forced band.
     - ``logic`` bench case ``relock_low`` and the RTL test of the relock
       band.
   * - TR-11
     - Records: two devices each named XML5 and XML6 in the line bias, the
       drift budget's open row missing from the pending list, the README's
       search rule and held cycles, and logic parameters fitted before the
       line was drawn.
     - minor
     - Every device has its own name, the README says what the search
       keeps and that 15 of the 18 cycles before the step are measured, and
       the typical parameters are refitted on the extracted line by ``make
       params``. The drift budget's row is ``inner_overlap``, met since
       the third bias of TR-2.
     - ``line`` and ``model`` benches; ``make params``.

Review of the revision after the drawn line
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - RV3-1
     - Shrinking the band steps cannot give the inner overlap without
       taking band 3's slow end at ff under 417 ps.
     - serious
     - A wider range within each band, from the line bias, at the price of
       line gain. The third attempt raised bandwidth_300 at ff_hot from
       13.6 to 16.6 MHz and at tt from 6.7 to 16.4 MHz (model bench,
       scratch runs before it was taken, TR-2).
     - ``line`` bench (``delay_slow_margin``, at least 435 ps at every
       corner) and the ``model`` bench's bandwidth rows.
   * - RV3-2
     - A supply-step row at tt could not be met, and a model row could not
       fail, because the model gave about 52 ps where the transistors gave
       86.4 ps.
     - serious
     - The row is judged on the whole transistor deck at tt; the model's
       figure is printed at every corner and gates nothing.
     - ``loop`` bench at tt (``supply_step_margin``), ``model`` bench.
   * - RV3-3
     - 20 % of a single-cycle tap8 peak is about 0.6 ps at ss, under the
       deck's edge-time noise.
     - moderate
     - Agreement on vc once a cycle and on the summed tap8 error (TR-4).
     - ``loop`` bench at every corner.
   * - RV3-4
     - A 1 % table leaves up to 16.7 ps, which takes 26 to 37 cycles to
       settle to 3 ps.
     - moderate
     - One re-preset from the charge balance of a 25-cycle first transistor
       run, through the fitted line. Both runs release the detector after
       ten cycles, once the line has rung out of its DC state.
     - ``loop`` bench at every corner (``start_offset_ps``).
   * - RV3-5
     - 180 CPU-minutes does not hold the runs that stay.
     - serious
     - A budget of 200 CPU-minutes, written bench by bench in the README,
       and the model fault moved off the whole model bench onto the short
       ``bandwidth`` bench.
     - ``/usr/bin/time`` over ``.ci/run`` on a clean clone.

Review of the model held to the transistors
-------------------------------------------

The fourth review ran the landed design at ac97d08 outside CI: the charge
deck at the lock points, the transistor loop at 300 MHz and under fast
supply steps, the model's search at further references, the crossings and
the quick start on a fresh clone. Its revision was read once more by a
fresh reader (RV4). Where the fix is *not built yet*, the finding stands in
``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FR-1
     - Within 5 ps of its zero the detector and pump put 62.6, 181 and
       70.0 uA of charge per picosecond on vc at tt, ss_cold and ff_hot,
       against DC currents of 50, 41 and 60 uA; at ss_cold the curve is
       S-shaped from a runt at the up switch.
     - serious
     - The model's pump carries the charge curve's slope near the zero, its
       zero and each side's chord at the lock point nearer its reference;
       the pump's current is cut to 40 uA, which that gain needs for the
       300 MHz bandwidth. The switch drivers' redesign is *not built yet*:
       scratch designs are recorded in
       ``doc/failures/cp-switch-drivers-linearity.md``.
     - Rows ``pump_linearity`` and ``pump_zero`` of the ``charge`` bench at
       both lock points and five corners, missed at ss_cold and pending;
       tail gains printed by the ``loop`` bench at five corners.
   * - FR-2
     - The logic bench's below-range case runs 128.91 MHz, and 200 MHz
       locks in band 3 at tt and ss_cold.
     - serious
     - A continuous reference-range check against cfg_clk with a register
       bound. *Not built yet* (``review_200mhz_case``).
     - ``logic`` bench at 200 MHz with cfg_clk at 10 and 200 MHz and a step
       from 300 to 200 MHz; ``model`` bench at 200 MHz at five corners.
       *Not built yet.*
   * - FR-3
     - DR-13 and SR-6 name a logic bench run at 200 MHz that the bench does
       not run.
     - moderate
     - With FR-2 (``review_200mhz_case``).
     - As FR-2. *Not built yet.*
   * - FR-4
     - The model, loop and bandwidth benches share each corner's block
       measurements through ``build/fit_store``, a cache between benches.
     - serious
     - The store and its lock are removed, and each of the three benches
       measures its blocks in its own run folder. The bandwidth bench leaves
       out the monitor's delays at a search's slew, the window at the
       stepped supply and the 600 MHz charge curve, which its forced run
       does not read; it keeps the monitor's trips, which the search rules
       need for its band.
     - ``.ci/run`` on a clean clone within 200 CPU-minutes without the
       store (README, CI budget).
   * - FR-5
     - At tt the transistor run's held cycles sit 2 to 3 ps below the
       zero of the response's tail when the step comes.
     - serious
     - The step comes 82 cycles after release, where a run at tt without a
       step had stopped drifting; the slope of the last 16 held cycles must
       stay under 0.01 ps a cycle, else the run is repeated with up to four
       more windows of 16, and past them the static error and the agreement
       are not printed. Both come from the last 16 held cycles.
     - ``loop`` bench at five corners (prints ``held82_trend_ps_per_cycle``
       and ``settled``); ``tests/test_loop.py``.
   * - FR-6
     - After one missing pulse at tt, ``margin_low`` stayed set with vc
       back at 0.700 V, because the inner low flag releases at 0.735 V;
       the README said the bit follows the inner pair.
     - moderate
     - The register tables of the datasheet and the README state the
       flags' hysteresis. Where each corner's locks sit against the inner
       trips is *not recorded yet* (``review_margin_low``).
     - ``model`` bench row ``band_edge_margin_bit`` (STATUS against the
       monitor flags at every band-edge lock).
   * - FR-7
     - The crossings were last recorded before the line was drawn; at ss
       with the passives low ``inner_overlap`` is -2.23 %, recorded nowhere.
     - moderate
     - Two more crossings, the run recorded on its commit, each miss mended
       or listed. *Not built yet* (``review_crossings_drawn``).
     - ``make crossings``. *Not run on the drawn line yet.*
   * - FR-8
     - ``make setup loop`` exits 2 on a fresh clone while
       ``model_agreement`` misses at tt; the README promised exit 0.
     - moderate
     - The README's quick start says what each command returns; the ports,
       registers and operating range are in tables in the datasheet. The
       README's reorganisation is *not built yet* (``review_readme``).
     - The quick start followed on a fresh clone with an empty HOME.
   * - FR-9
     - At 300 MHz on transistors the static phase error at ss_cold is
       -9.08 ps where the model gives +14.7 ps, and ff_hot shows a slow
       mode near 0.99 a cycle.
     - serious
     - The reference frequency a setting of the loop bench (``--at
       fref=300e6``), the charge curve at the 300 MHz lock point with the
       running line's own edges there, and the model's pump and offset
       from the lock point nearer its reference.
     - ``make loop-300 CORNER=...``, recorded in the README.
   * - FR-10
     - A 5 % supply step down in 2 ns leaves 5.4 % of the late window at tt
       and passes it by 3.4 % at ss_cold.
     - moderate
     - ``make supply-step`` with the ramp as a setting, run by count; 10 and
       2 ns steps recorded at three corners. *Not built yet*
       (``review_fast_supply_step``).
     - ``make supply-step``. *Not run yet.*
   * - RV4-1
     - A range check taken before lock loses its race at cfg_clk 10 MHz and
       never reruns after a step from 300 to 200 MHz while locked.
     - serious
     - A continuous count over each 32 control cycles, with the bound
       midway near 240 MHz (FR-2, ``review_200mhz_case``).
     - As FR-2. *Not built yet.*
   * - RV4-2
     - With clean driver edges the pump's zero moved by 28 ps at ss_cold,
       because the skew compensates a real loss at xp.
     - serious
     - A balance mechanism that holds at every corner (FR-1). *Not built
       yet*; the row stands pending.
     - Row ``pump_zero`` of the ``charge`` bench.
   * - RV4-3
     - Without the runt, the detector's own pulse-width gain leaves ss_cold
       near 1.6 to 1.7 times the DC current, over a 1.5 ceiling.
     - serious
     - The row judges the curve's shape and the model carries the overall
       gain (FR-1).
     - Row ``pump_linearity`` of the ``charge`` bench; the model's gain in
       the ``loop`` bench's tail gains.
   * - RV4-4
     - A settled-start threshold as a share of the static error is under
       the deck's edge noise at ff_hot.
     - serious
     - An absolute limit of 0.01 ps a cycle, 5.3 ps cycles over the 32
       summed cycles against 51 to 131 ps cycles of the transistors' summed
       response (FR-5).
     - As FR-5.
   * - RV4-5
     - The CI budget was taken at the fastest of four runs (164.3 to 206.4
       CPU-minutes on the same decks).
     - serious
     - A budget bench by bench, each bench's CPU time from its own printed
       figure, with the store removed (FR-4). The cut that merges the model
       bench into the loop bench cannot be made, because the locked limits
       name figures of both benches.
     - ``/usr/bin/time`` over ``.ci/run`` on a clean clone; the README's
       budget table.
