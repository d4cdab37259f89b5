Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and against the PDK's model files, with no simulation, and reported only faults they could show. Every finding was checked against the PDK or the plan, and the plan was fixed. No limit of the specification was eased. A second reading of the plan, also without simulation, added the cases D1 and D2. A review of the first receiver on transistors ran it outside CI at other levels, parts and corners, and added R12 to R19.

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
     - The model integrates the general strong-injection form, and takes the detector's level, skew and reset and the filter's tau from block runs. The ring turned out less strongly injected than the plan assumed: its lock-in half-range is 18 to 30 MHz and its phase 5 MHz off f0 only 8 to 12 degrees, and the phase grows faster than Adler's sine away from f0. Each side of f0 has its own K and coupling, fitted from the locked phases 5 and 15 MHz off f0, which bracket the tones, each at its own pin level, and K comes out negative. The ring's node is timed at its output buffer's trip level (``doc/model.rst``).
     - Rows ``model_40`` and ``model_60`` at the three corners: 11.19 and 2.98 % at tt, 5.94 and 6.10 % at ss_cold, 4.61 and 1.57 % at ff_hot, with the errors over bits with long runs printed beside them (``runs/model.md``).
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
     - The model bench runs 16 bits at 1 mV after the 5 mV bits and prints the errors of each: 1, 3 and 2 for the model against 0, 4 and 0 for the transistors at tt, ss_cold and ff_hot (``runs/model.md``).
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
