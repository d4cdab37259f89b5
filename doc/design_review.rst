Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and against the PDK's model files, with no simulation, and reported only faults they could show. Every finding was checked against the PDK or the plan, and the plan was fixed. No limit of the specification was eased. A second reading of the plan, also without simulation, added the cases D1 and D2. A review of the first receiver on transistors ran it outside CI at other levels, parts and corners, and added R12 to R19. A review of the receiver held over corners, with the model and the drawn decision path, added R20 to R27.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator pair of 4 um2 devices alone gives 4.1 mV of offset sigma with the PDK's pfet matching, and a small latch pair adds 12 mV unless the preamp gain ahead of it is 10 or more.
     - serious
     - Input devices of at least 12 um2 each in separate instances, NMOS loads of at least 4 um2 with gm_n/gm_p at most 0.5, preamp gain of at least 10 at the decision.
     - Row ``comparator_offset`` (30 fixed-seed samples, bench ``comparator``), in ``signoff/hunil.toml`` and on the extracted comparator in ``signoff/decision_path.toml``.
   * - R2
     - Adler's arcsin fails at the injection strength the lock range needs (K near 0.6). At 10 MHz from f0 the ring sits near 79 degrees where arcsin gives 42, so a model built on it misses the model rows by about 45 %.
     - serious
     - The model integrates the general strong-injection form, and takes the detector's level, skew and reset and the filter's tau from block runs. The ring turned out less strongly injected than the plan assumed: its lock-in half-range is 18 to 30 MHz and its phase 5 MHz off f0 only 8 to 12 degrees, and the phase grows faster than Adler's sine away from f0. Each side of f0 has its own K and coupling, fitted from the locked phases 7 and 13 MHz off f0, on either side of the band where a trimmed part's tones sit, each at its own pin level, and K comes out negative. The ring's node is timed at its output buffer's trip level, and each side has its own detector skew, measured with the ring's and the regenerator's edges (``doc/model.rst``).
     - Rows ``model_40`` and ``model_60`` at the model's own code and ``model_40_rx_code`` and ``model_60_rx_code`` at the rx deck's, at the three corners, with the errors over bits with long runs printed beside them (``runs/model.md``).
   * - R3
     - A 40 dB limiter gives the weaker tone too little swing at ff_hot and ss_cold, K falls near 0.42 and the half-range under the 10 MHz tone offset, so ``rx`` fails at ff_hot.
     - serious
     - The limiter is designed for at least 46 dB at 60 MHz at every corner with its real loads. The 40 dB row stays.
     - Rows ``limiter_gain`` and ``lock_range`` at the three corners (lock bench driven through the channel), row ``rx`` at every corner.
   * - R4
     - A TSPC output floats while its clock is low and the filter resistor discharges it within 0.15 ns, so the filtered output depends on the input duty cycles.
     - moderate
     - A static buffer after each flop.
     - Project row ``pd_gain`` (bench ``pd_filter``: 2.9 ns lead and lag at 40 MHz, input duty 40 and 60 %, within 5 % of VDD x 2.9/25).
   * - R5
     - A ring bench that holds ``inj`` with a bench source measures a circuit the chip never is, because the limiter's quiescent output moves the period by 2 to 3 %.
     - moderate
     - Every bench that runs the ring holds the limiter, its input AC-coupled to the channel source at zero amplitude.
     - Benches ``trim``, ``sweep``, ``lock``, ``drift`` and ``rx`` are built that way. The cross-check of the sweep's f0 at the searched code against the trimmed f0 at ss_cold and ff_hot is not run yet.
   * - R6
     - A lock bench at the code nearest 50 MHz with a flat 5 mV flatters the row, because the search ends up to one step and one count low and the weaker tone is smaller.
     - moderate
     - The lock bench measures around the searched code's f0, drives the channel at the rx deck's setting and prints the lesser half-range.
     - Row ``lock_range`` at the three corners.
   * - R7
     - With no ``ref_clk`` in the field, ``code_load`` is never sampled and the ring stays at code 16.
     - moderate
     - The SoC keeps ``ref_clk`` running at boot until the load is done, and the datasheet's boot procedure says so.
     - The logic's self-checking bench loads a stored code with ``code_load`` while the reference runs after a reset, and checks that ``code_load`` is ignored during a search (row ``logic_bench``). The boot has not been run on transistors.
   * - R8
     - A search started before the bias settles keeps bit 4 wrongly and ends 13 % fast, because the MSB is never revisited.
     - moderate
     - The logic waits 20 reference cycles after ``test_mode`` rises, and the datasheet states the least time from supply-good and reset release to ``test_mode``.
     - The settle is in ``rtl/hunil_trim.sv`` and the ``trim`` and ``rx`` benches start the search 0.2 us after reset release. The comparison with a later start and the logic-bench case with a ramping ring come with the logic's bench.
   * - R9
     - The comparator's input range was planned as 0 to 0.5 V, but one filter output reaches 0.6 to 0.8 V.
     - moderate
     - The comparator works with either input anywhere from 0 to 0.8 V at every corner, the other near 0.
     - Project row ``comparator_range`` (bench ``comparator_range``).
   * - R10
     - The CI time rested on an unmeasured rate of CPU seconds per simulated microsecond, and the run count was wrong.
     - moderate
     - The count was corrected (12 full-chain runs) and the first full-chain run measures the rate.
     - The timed CI run recorded in ``runs/``.
   * - R11
     - The crossings run outside CI left out passives against transistors, which move the ring's spread to about -15 % and +20 %.
     - moderate
     - The crossing list holds ss with resistors and capacitors low and ff with them high.
     - The once-only crossing runs in ``runs/crossings.md``. Every block bench holds there except two. The trim's reach misses 50 MHz with passives against transistors (code 0 at 52.06 MHz at ss with passives low, code 31 at 46.15 MHz at ff with passives high), and ``runs/crossings.md`` shows why the 5-bit array cannot cover both while the bias follows the resistor. It stands in the pending list. ``pd_gain`` read 5.96 % at ss with passives low, and balanced detector output buffers brought it to 2.05 % (``runs/pd_gain.md``).
   * - D1
     - A transmitter that switches between two running clocks can start the 60 MHz tone 180 degrees late. The tri-state detector remembers edge order, settles on the far branch (about +281 instead of -79 degrees) and inverts whole runs of bits.
     - serious
     - Each detector flop is also cleared while its own clock is low, so no pulse outlasts half a period and the detector returns to the near branch.
     - Project row ``rx_phase_step`` (the 60 MHz tone 180 degrees late at every tone change, tt). It ran on the rx deck with the search until the CI time forced the cut below R16; it now runs on bench ``held`` at the code that search finds at tt.
   * - D2
     - The model keeps full lock strength at low input. At 1 mV the injection swing falls, K drops near 0.15 and the real ring slips on both tones while the model still reports good reception.
     - serious
     - The model takes K at 1, 2, 5, 10 and 50 mV at the source (0.98 to 49 mV at the pin) and interpolates it in the logarithm of the amplitude, and models the detector as its edge-driven state machine with the clears.
     - The model bench runs 16 bits at 1 mV after the 5 mV bits and prints the errors of each: 2, 2 and 2 for the model against 2, 2 and 0 for the transistors at tt, ss_cold and ff_hot (``runs/model.md``).
   * - R12
     - The locked phase at f0 grew with the input level. With code 17 held at tt the midpoint of the 60 and 40 MHz bit-centre levels was +35 mV at 5 mV and +70 mV at 50 mV, so at large inputs the 40 MHz bits sat near the comparator's offset.
     - serious
     - The regenerator's first stage integrated the limiter's edge, so its delay followed the edge's slope. It now squares the edge with an AC-coupled squarer at a replica's trip point and adds its matching delay after that. The midpoint was within -6 and +5 mV from 5 to 50 mV at tt, ss_cold and ff_hot after the fix, and is within -3.4 and +7.1 mV on the present circuits (``runs/level.md``).
     - Project rows ``rx_low_one`` and ``rx_high_zero`` (at least 20 mV on their own side of zero) at every corner, ``rx_overload`` (50 mV) at tt on bench ``held`` at the searched tt code, and the overload case at ss_cold and ff_hot in ``runs/crossings.md``.
   * - R13
     - The trim could not reach 50 MHz for a slow part at the slow corner. With seed 5's mismatch the search ended on code 31 at 48.42 MHz at ss_cold.
     - serious
     - Larger devices in the summing mirror, the VCO's reference device and the bias's copies, L = 2 um control diodes and starving devices, and code 16 raised by about 6 %. Seed 5 now trims to code 15 at 50.07 MHz at ss_cold.
     - Project rows ``reach_high`` and ``reach_low`` (codes 31 and 0, 10 fixed-seed samples at ss_cold and ff_hot) and the locked ``trim_step_mismatch`` row.
   * - R14
     - The latch was clocked 140 ns after each bit boundary, not at the bit centre.
     - moderate
     - The sample edge is 100 ns after each transmitted bit boundary and the split window is centred on it.
     - The ``rx`` rows and ``pd_split`` at the three corners. At the bit centre the phase-step case of D1 first read five 40 MHz bits wrong at tt. The step leaves one ``ref`` edge unpaired, and the wrong-sign ``up`` pulse it makes was still in the 30 ns filter at the bit centre. The filter's tau is now about 12.5 ns (``runs/phase_step.md``), and ``rx_phase_step`` is met.
   * - R15
     - No bench showed the detector beyond the lock edge, where a pulse ends when its own clock falls.
     - minor
     - None in the circuit.
     - Project row ``pd_sign``: bench ``pd_sweep`` from -150 to +150 degrees at 40 and 60 MHz, the leading input at 0.45 duty and the lagging one at 0.57.
   * - R16
     - CI took 79 of its 120 minutes before the layout, the model and the faults.
     - moderate
     - xtrtol = 3 chosen against 1 (``runs/xtrtol.md``), the KLU solver, a search that ends at 24.3 us because only code 0 needs the sixth window, a 4 ns hold on the noise source, the long rx cases first, and the two configurations side by side.
     - The timed CI run in ``runs/ci.md``, with each bench's CPU time. It took 58.0 minutes, and 64.6 minutes in a second run of nearly the same commit, after the noise source was made to start just before the preamble, the static tester and logic pins were driven through plain source resistance, and the sweep's window was shortened (``runs/deck_cost.md``). The tolerance record covers the rx and trim figures at the three corners (``runs/xtrtol.md``). The 60-minute bar was not met with margin there. After that, the two project cases that vary only the transmitter (overload and phase step), which signoff starts last, moved from the rx deck with its 25 us search to bench ``held``, which boots with the code the search finds at tt and runs the same 41 bits in 11 us; row ``rx_held_code`` fails if that code moves. The next CI run took 58.7 minutes, with the held cases at 340 CPU s each and the drift bench alone in its last minutes, so the CI time stays in the pending list after three attempts.
   * - R17
     - The receiver rows were noiseless.
     - moderate
     - Bench ``noise`` gives the limiter's input-referred noise with the channel as its source (7.5, 8.5 and 7.6 nV/rtHz from 30 to 70 MHz at tt, ss_cold and ff_hot) and the comparator preamp's (186, 164 and 209 uV rms). Both are estimates. The rx deck carries the worst limiter figure as a seeded ``trrandom`` source.
     - Every ``rx`` row.
   * - R18
     - The drift bench reused measure names, the start-up bench compared ramps only with each other, the bias loop had no margin figure, the sweep carried settling scatter, and the offset bench read a stuck comparator as -20 mV.
     - minor
     - Own measure names per temperature and a failure when one is missing, a start-up reference checked against an operating point held on the running state, a loop-gain bench of the bias, a sweep timed on the ring node, and an offset bench that needs a low decision before the flip.
     - ``tests/test_drift.py``, project row ``bias_stability``, the locked ``startup`` row with the planted fault ``startup_kick_grounded``, and ``runs/sweep_settle.md``.
   * - R19
     - The trim fixture's ring differed from the receiver's: at ff_hot the rx deck searched code 14 and the trim deck 15.
     - minor
     - The trim fixture now instantiates the receiver top itself.
     - ``runs/r5_crosscheck.md``: the sweep and the trim deck agree within 0.005 MHz at ss_cold and ff_hot.
   * - R20
     - CI cost more than a 2-core machine can give: 37,394 CPU s of ngspice analysis and 87.9 minutes on 8 cores in the fourth CI run, 116.2 minutes on 2 cores at review, and the model fault would rerun its bench at every corner once it failed with a value.
     - serious
     - Every row keeps running. Each trim bit's units are one instance written ``m=N mult=N`` in the schematic, the search of the rx and trim decks runs at ``xtrtol = 7`` and the rest at 3, the model bench keeps only the block runs its fit uses, the comparator's offset row runs in the decision path's configuration only, and ``.ci/run`` signs the configurations off one after the other, so no more ngspice runs start than there are cores.
     - ``runs/ci.md``: the rx deck timed alone and two side by side by phase, each lever against the deck it replaced, and 2-core CI runs of the starting commit (23.8 minutes, 2,801 CPU s) and of the end (22.4 minutes, 2,157 CPU s, green). The end is 0.69 of the starting commit once its model fault's reruns are counted, not the half that was aimed at, and the further levers are listed there with their savings.
   * - R21
     - The trim could not reach 50 MHz where passives and transistors sit at opposite corners: code 0 at 52.06 MHz at ss with passives low, code 31 at 46.15 MHz at ff with passives high.
     - serious
     - The ring's reference sums Vgs/R, 1.5 times (VDD - Vgs)/R and a long PFET on the supply, weighted against the ring's frequency per microamp at every corner and crossing, and the comparator's tail has its own branch on the loop (Bias and the ring's reference).
     - ``runs/crossings.md`` (The ring's reference): at the three corners and six crossings code 0 is at most 46.72 MHz, code 31 at least 53.53 MHz, the largest step 0.902 MHz and every trim lands in 49.28 to 50.16 MHz. Rows ``reach_high`` and ``reach_low`` with their 10 samples: code 31 at least 53.00 MHz at ss_cold and code 0 at most 41.87 MHz at ff_hot.
   * - R22
     - The model read the 60 MHz side low, 11.03 % at tt against 8.75 % at 40 MHz, and -18 % on a pattern with long runs.
     - moderate
     - The detector's skew is a parameter of its own, each side's K is fitted from two phases off f0 at their own pin levels, and the ring's edge is timed at the level that predicts ``vco_out`` (``doc/model.rst``).
     - Rows ``model_40`` and ``model_60``, with ``runs_error_40_pct`` and ``runs_error_60_pct`` printed beside them (``runs/model.md``).
   * - R23
     - The 2-core budget did not close with the levers first named, and today's rx deck had never been timed alone.
     - serious
     - As R20. The rx deck was timed alone and side by side before any lever was chosen.
     - ``runs/ci.md``: on this machine two rx decks side by side cost 1.01 to 1.02 times one alone, and the search is 72 % of the deck. The 2-core CI of the end took 22.4 minutes, inside the 110-minute budget, and would take about 67 minutes on a host three times slower.
   * - R24
     - A reference that merely drops the resistor cannot bring the trim into reach, because the array's ratio, the mismatch and the temperature each take their share of the window.
     - serious
     - The reference was budgeted in numbers first: at a fixed current the ring runs 1.30 to 1.37 times faster at 1.62 V than at 1.98 V, 1.12 to 1.14 times faster at ss than at ff, and 1.05 to 1.10 times faster cold than hot, which leaves each corner a current window 1.24 to 1.29 wide. The three-term sum meets it at the CI corners and the supply crossings and misses the three-sigma window by 1.6 to 3 % at the passive and trim crossings, where the nominal part still reaches with 1.5 to 2.5 sigma of ring mismatch to spare.
     - The reach, sweep and trim decks at nine corners, a sweep at ff, 85 C, 1.62 V (largest step 0.811 MHz), ``comparator_range`` at ss_cold and the ss crossings, ``bias_stability`` and ``startup`` at nine corners (``runs/crossings.md``), and the drift of a code trimmed at 27 C: -5.72 % at tt (``trim_drift``), -2.79 % at ss_cold and -7.09 % at ff_hot (``runs/drift.md``).
   * - R25
     - Merged trim units in the schematic save CPU only until the ring is drawn, and ``m`` alone would share one unscaled mismatch draw.
     - moderate
     - Each bit is written ``w=1 l=8 m=N mult=N``. The saving is counted as temporary.
     - ``runs/ci.md`` (Trim units as one instance a bit): nominal sweeps at tt and ff_hot agree within 0.005 MHz on every code with the same searched codes, and the 10-sample statistics of sweep and reach at tt and ff_hot agree (the draws themselves differ between the forms). The rx deck costs 0.89 times as much.
   * - R26
     - The top's estimated wire loads are ideal capacitors, which a drawn top's LVS refuses.
     - moderate
     - None yet. It applies once the rest of the receiver and its top are drawn: the macro's configuration will use a top of devices only, and the other configurations a bench-side top with the loads from the drawn top's extraction.
     - Nothing yet. The top is not drawn.
   * - R27
     - A drawn block's row needs every drawn cell its bench holds, and a row belongs to one configuration.
     - moderate
     - The comparator's offset row now runs in the decision path's configuration only. The rest applies once more cells are drawn.
     - ``signoff/hunil.limits.toml`` and ``signoff/decision_path.limits.toml`` share no row name.
   * - R28
     - A power-down that holds only the bias loop leaves the supply branch and the supply pfet term running, and they push current into an ``nbias`` meant to sit at vss, near 38 uA at tt against the 1 uA budget.
     - serious
     - ``en`` opens every path from vdd in the bias (loop, supply branch, pfet term, start-up pull-up) and pulls ``sum`` up before ``nbias`` goes to vss. The limiter, the regenerator and the ring have their own switches and holds (``doc/datasheet.rst``, Power-down and wake-up).
     - Rows ``standby_current`` (tt) and ``standby_current_corners``: 5.9 nA at tt, 2.2 nA at ss_cold and 1.09 uA at ff_hot, the larger of the readings 2 and 50 us after ``en`` falls, with each block's current printed (CI run of commit 8d23676).
   * - R29
     - First-order couplings cannot give 20 dB at 13.56 MHz without breaking the gain rows, a corner set from a stage's gain lands about three times too low, and a blocker clipped before the last section puts its third harmonic in band.
     - serious
     - Five stages, each behind its own MIM and res_high_po section with its own bias servo, so every section comes before the stage it protects and its corner is set by its own R and C. The stage count, gains, corners and power were budgeted at every corner first (``doc/limiter_budget.rst``).
     - Rows ``limiter_in_band`` and ``limiter_rejection`` at the three corners (65.1, 69.6 and 54.7 dB in band, 21.2, 14.7 and 27.1 dB of rejection at tt, ss_cold and ff_hot on commit 1ef37a5), the locked ``limiter_gain`` and ``stability`` rows, and ``rx_blocker`` at tt (0 errors with the 13.56 MHz blocker 6 dB over the 60 MHz tone in the CI run of 8d23676). ``make blocker-record`` finds 18 dB as the largest 13.56 MHz blocker with no error and -8 dB at 100 MHz, which the sections do not reject (``runs/blocker_13.md``, ``runs/blocker_100.md``). The crossings are in ``runs/crossings.md``, where the supply loop misses at ss_cold_1v98.
   * - R30
     - With ``ref`` held high in standby the detector's up flop has no driver on its dynamic node, which leaks through mid-rail for 15 us to over 1 ms.
     - serious
     - The regenerator holds ``ref`` low and the limiter holds ``lim`` low, so the ring holds ``vco_out`` low and both detector flops sit in their static clear.
     - Row ``standby_held_nodes``: 0 of the 21 nodes read off the rails at 2 and 50 us at the three corners (same runs as R28). The planted fault ``ring_control_hold_missing`` leaves out the ring's control hold and is caught by this row at tt.
   * - R31
     - A header shared by the limiter's stages closes a loop from the last stage's supply current back to the first stage.
     - moderate
     - One header a stage, with stage 1 behind a narrow header and its own filter capacitor. Fed through 10 Ohm of shared supply, stage 1 with a header as wide as the others had -4.7 degrees of margin at tt (``doc/design_notes.rst``, Power-down and blockers).
     - The stability bench holds the headers and breaks the loop at stage 1's rail, fed through 1 Ohm. Row ``limiter_rail_loop`` (at most -10 dB) and the locked ``stability`` row at the three corners.
   * - R32
     - A search started with the ring stopped counts zero in every window and stores code 31, and a search started before ``en`` rises counts its first windows on a ring still waking.
     - moderate
     - The trim logic takes ``en``, counts its 20-cycle settle only while ``en`` is high, and ends a search whose window counted no cycle, or during which ``en`` fell, with ``trim_error`` and code 16.
     - Rows ``logic_bench`` and ``logic_reset``: cases with the ring stopped after reset, after a good search and before a reset (``trim_error`` on edge 67), with ``en`` rising 30 ns to 5.03 us after ``test_mode`` (first window 24 edges after ``en``) and with ``en`` falling in the settle and in a window. The flow rows run on the same logic. The datasheet's trim and boot procedures give ``en``'s place.
   * - R33
     - The model was compared at its own code, 23 at ss_cold, while the receiver searches 22, where the 40 MHz level read 19.5 % off.
     - moderate
     - Phases fitted 7 and 13 MHz off f0, and a detector skew for each side.
     - Rows ``model_40_rx_code`` and ``model_60_rx_code``.
