Design notes
============

Each entry is a design failure met while building the receiver, with its cause and the fix.

Trim logic and benches
----------------------

Search ran 20 % short in ``d_cosim``
   The first co-simulation of the trim logic finished its search at 23.7 us instead of 29.7 us and ended on a wrong code. The ``adc_bridge`` had a band between ``in_low`` and ``in_high`` where its output is unknown, and Icarus takes both 0 to X and X to 1 as rising edges, so every reference edge was counted twice. Both thresholds are now ``vdd/2``.

Parameters invisible in the control block
   ``.param`` values cannot be read in an ngspice control block, so the first trim deck stopped with an invalid stop time. The decks now export what the control block needs with ``.csparam``.

Reset test saw unknown outputs before the first clock
   With ``rst_n`` low from time zero there is no falling edge for the asynchronous reset to act on, so every output stayed unknown until the first reference edge. The reset test now asserts reset 1 ns into the run, as a power-on reset does.

Transient step limit
   A maximum step of 0.2 ns made the ring runs faster, not slower: without it ngspice took 80 % more time points and rejected many at the ring's edges.

Trim logic co-simulation cost
   The full chain ran at about twice the Newton iterations of the same deck with a fixed code. Every VCO edge through the ``adc_bridge`` is an event that cuts the analog time step, and the first version also let the 9-bit count toggle a digital output at every VCO edge. The benches now instantiate a wrapper that keeps the count inside Icarus. The bridge events remain, so the full chain still costs about twice the ring's own rate.

Input level read with switching transients
   The first rx deck took the larger tone's peak as half the peak-to-peak of ``rx_in`` over the whole PRBS, which included the overshoot at tone changes and read 5.15 mV at tt. The deck now reads each bit's settled second half and keeps the largest. The channel source is set 1 % under the 5.0 mV point so that the limiter's input impedance across corners cannot lift the tone over the limit.

Search time of the trim logic
   The full-chain decks spent 29 of their 38.4 us in the trim search, and most of the CI time with it. The sixth window only measured a code that an earlier window had already counted, except when no trial was kept. The logic now reports the count of the last kept trial, which is the final code's, and runs the sixth window only for code 0. The read wait went from 3 to 2 reference cycles, which still covers the gate synchroniser for a ring down to 15 MHz. A search now ends 24.3 us after ``test_mode`` rises.

Noise steps on a clock edge
   With the noise source held for 4 ns from time zero, its 75th step fell on the 300 ns sampling edge to within rounding, and the rx deck stopped at ss_cold with a time step of 4e-22 s. The hold now starts 0.37 ns off the grid of the bench clocks. The crossing run of the overload case found it.

Last bit read after the deck ended
   When the search was shortened, the rx deck's end was set to the last bit boundary. The last bit's decision is read just before the next sampling edge, which then lay past the end, so its measure failed and kept the previous bit's value, and signoff voided the run. The deck now runs one bit longer.

Crossings script started every bench at once
   The first crossings script counted its background jobs with ``$(jobs -p)``, which runs in a subshell that sees no jobs, so all eleven bench chains started together. The script now uses bash and ``wait -n``.

Phase sweep in one deck
   The first phase sweep of the detector put 20 detector, filter and comparator cases in one deck, and took about 12 CPU minutes at tt. Every edge of any case cuts the time step of the whole matrix. The sweep now has its own deck with one leading and one lagging detector and steps through the phases with ``alterparam``, in 80 CPU seconds.

Start-up bench blind to a dead start-up
   The start-up bench compared the fast and medium ramps with a slow one. With the kick device's drain on ground, all three settled in the same wrong state (13.5 uA in the nbias copy against 22.0 uA at tt), and the bench still passed. The slow ramp is now also compared with an operating point that nodesets hold on the running state, which does not depend on the start-up circuit. The same slip is kept as a planted fault.

Comparator stuck high read as an offset
   The offset bench took the first high decision as the flip. A comparator stuck high then read about -20 mV, the input at the start of the ramp. The bench now needs a low decision before the flip and prints no figure otherwise.

Drift read a stale frequency
   The drift bench measured the three temperatures under the same names, so a failed measure at -20 or 85 C kept the 27 C value and showed no drift. Each temperature now has its own names, and a missing one fails the bench.

Comparator noise referred frequency by frequency
   Referring the preamp's output noise to its input at each frequency and integrating to 2 GHz gave 164 mV, because the gain falls away above the preamp's band. The bench now integrates the output noise and divides it by the low-frequency gain.

Project rows run last
   signoff starts a configuration's runs in the order of its rows, and the locked rows come before the project's own, whatever the order of the includes. The project's overload and phase-step cases of the rx deck therefore started about 73 minutes into a 98.8-minute CI run and ran nearly alone for its last 25 minutes. The order cannot be changed from the project, so the full-chain decks were made cheaper instead (``runs/deck_cost.md``). In the next CI run the two cases started after 42 minutes and the run took 58.0 minutes. In a second run they started after 40 minutes but took half as much CPU again beside heavier neighbours, and the run took 64.6 minutes, so the order still decides whether CI ends under 60 minutes. The transmitter is silent through the search, so the overload and phase-step cases search the same code as the 5 mV case at tt. They now run on the held bench, booted with that stored code (13), with the same noise source and the same 8 preamble and 32 PRBS bits, 11.2 us against 33.4 us. Two such runs side by side at tt took about 270 s of wall time each on a quiet machine (``signoff sim signoff/hunil.toml held --corner tt --samples 0 -j 2``): 0 errors in both, ``low_one_mv`` 65.9 and ``high_zero_mv`` -57.6 at 50 mV, 86.3 and -69.8 with the phase step. Row ``rx_held_code`` holds the rx deck's searched code at tt to 13, so that a circuit change that moves the search's code also fails CI until the held code follows. In the next CI run the two held cases took 340 and 331 CPU s, but the full-chain cases beside them took about 15 % more than in the first run and the run still took 58.7 minutes. Its last minutes held only the drift bench, which signoff started at minute 39.

Device bypass moved the ring's frequency
   ngspice's device bypass cut the CPU of the first 3 us of the rx deck by a fifth to a third, but in the sweep it scattered the ring's frequency by up to 0.5 MHz from code to code, and max_step_mhz read 1.47 MHz with a falling step against 0.76 MHz without it. Bypass stays off in every deck. The full-chain decks gained instead by starting the noise source just before the preamble and by driving the static tester and logic pins through a plain source resistance (``runs/deck_cost.md``).

Phase step at the bit centre
   With the sample edge moved from 140 ns to the bit centre, 100 ns after each transmitted boundary, the phase-step case (the 60 MHz tone 180 degrees late at every tone change) read five 40 MHz bits as ones at tt, at +14 to +19 mV. The ring was not slow to relock there. The step shortens one ``ref`` cycle to 9.9 ns, so that edge has no ring edge to pair with, and ``up`` stays high for 13.9 ns until ``ref`` falls. That one wrong-sign pulse took ``up_f - dn_f`` to +408 mV, and the 30 ns filter still held +14 to +23 mV of it at 90 ns. At ss_cold the slow ring sat near its unstable point for about 56 ns after the opposite change, and two 60 MHz bits read -10 and -14 mV. The filter capacitors went from 22 to 14 um square, which brings tau to about 12.5 ns and keeps the 30 kOhm resistor, so the detector's output resistance keeps its share. Every bit of the held-code bench is now at least 38 mV on its own side at the three corners (``runs/phase_step.md``). A lower resistor alone (15 and 20 kOhm) still left one bit wrong at ss_cold, and a two-section filter did worse than one, because its slow pole sets how fast a single wrong pulse decays.

Two sign-off runs sharing two cores
   ``.ci/run`` started both configurations at once, and each ``signoff run`` starts one ngspice run per core it may use, so a 2-core CI ran four at a time. In the 2-core CI of the starting commit the comparator's 30 offset samples took 257 CPU s, against 98 s on the same deck once the configurations ran one after the other (``runs/ci.md``). ``.ci/run`` now signs them off in turn.

The search simulated at the receiver's tolerance
   The rx and trim decks ran their 24.6 us search at ``xtrtol = 3``, the tolerance chosen for the bit levels, although the search only counts ring cycles. It was 72 % of the rx deck's CPU. ngspice reads ``xtrtol`` again at every ``resume``, so both decks now stop when test mode falls and resume at 3, with the search at 7. At the three corners the codes and errors were the same, the bit levels moved by at most 0.93 mV and the rx deck took 0.77 times the CPU.

Limiter
-------

Regular PFET at mid-rail
   ``pfet_01v8`` with L of 0.25 um or more carries under 3 uA/um at 0.9 V of gate drive at tt and almost nothing at ss_cold, so the first inverters tripped near 0.71 V at a few microamps. The limiter uses LVT devices on both sides.

LVT PFET length
   ``pfet_01v8_lvt`` has no model bin at L = 0.15 um, and ngspice stops with "could not find a valid modelname". The stages use L = 0.5 um (0.35 um is the least).

First-stage phase margin at ss_cold
   With a 5 pF input capacitor and 3.2 pF inter-stage capacitors the low-frequency crossing near 1.2 MHz sat on the second stage's coupling pole and left 48 degrees. The input capacitor was made equal to the inter-stage ones (3.2 pF), which gives 56 degrees.

Gain at ss with low passives
   A 140 kOhm feedback resistor gave 44.9 dB at that crossing, under the 46 dB aim. The resistor was lengthened to about 190 kOhm (48.3 dB there, 51.5 dB at ss_cold).

Loop gain inside a cell
   A deck cannot open the feedback loop inside ``hunil_limiter``, so the stability bench holds a copy of its netlist with injection points. ``tests/test_front_stability_copy.py`` fails if the copy drifts from the cell.

Ring and bias
-------------

Mirror sinks in triode at ss_cold
   NMOS sinks into the PMOS bias diode went into triode with ``pbias`` near 0.25 V. The currents are now summed in an LVT PMOS diode and ``pbias`` is fed from ``nbias``.

Bias loop relaxation
   The Vgs-referenced loop oscillated near 1 MHz. A 3 pF MOS capacitor on the loop node makes it the dominant pole.

Start-up too weak, then latched
   The first start-up device, degenerated by the resistor, gave 0.4 uA. A strong replacement starved the follower's drain and latched the loop off. The start-up is now a weak long device gated by a detector that copies the loop transistor.

Copies drifting across corners
   Copies of L = 1 um LVT devices drifted about 11 % across corners through drain-voltage effects. The mirrors use L = 2 um.

Trim units carrying more than their share
   Narrow trim units carried 1.4 to 1.9 times their share of width. The reference-to-unit ratio was set by simulation (W = 100 and 105 against W = 1, all L = 8 um).

Trim switches and the shared gate
   NMOS trim switches stayed off at ss_cold and the trim ratio fell to 0.45 %. Supply-side PMOS switches then disturbed the shared gate node and gave uneven steps of 0.19 and 1.39 MHz. Every unit now runs all the time, and an LVT PMOS pair steers its current either to the ring or to ground.

Headroom of the starving devices
   The regular PFET starving side had no headroom at ss_cold, and the ring ran 11 % slower there than its current predicted. The starving PFETs, their diode and the ring inverters are LVT, which moved the ss_cold to ff_hot frequency ratio at code 16 from 0.66 to 0.88.

Phase at f0
   With the output taken from stage 3 the locked phase at f0 was -44 degrees. Taking it from stage 1 through three inverters gave +25 degrees, and a weak first regenerator stage with a MOS load brought it to -2.6 degrees. Weakening the injection later moved it to +7.7 degrees, at the edge of the 40 mV offset budget.

Injection strength
   The first injection devices left the 40 and 60 MHz phases within 10 degrees of zero, and L = 8 um lost lock. The devices are W = 0.42 um, L = 4 um (NMOS) and W = 0.6 um, L = 1.5 um (PMOS).

Sweep scatter
   The first sweep settled 150 ns and measured 8 periods per code, and scattered by 0.3 MHz because the limiter's bias drifts after each code change. The sweep then spent 1 us per code, 300 ns of settling and 24 periods.

Second mode of the ring
   Starving devices four times wider (W = 8 and 16 um, L = 4 um), tried for matching, made the ring run near 280 MHz in four of six ss_cold samples. Their drain capacitance turned the virtual rails into reservoirs and allowed a second mode. The widths stay as they were and only L went from 1 to 2 um.

Headroom lost at L = 4 um
   Control diodes and starving devices at L = 4 um made the frequency curve fall at ff_hot, and code 16 jumped to 60 MHz at tt, because the higher saturation voltage ate the starved stages' headroom. L = 2 um keeps the curve monotonic and still halves their share of the mismatch against L = 1 um.

Bias loop oscillating with larger gates
   Giving M1 and its copies four times the gate area made the bias loop oscillate at ff, -20 C and 1.98 V (``gate`` swinging from 0.30 to 0.63 V, the ring at 80 MHz), because the added capacitance put a pole near the loop's crossover. Only devices outside the loop were enlarged (MA and its copies, the summing mirror, the nbias diode and the VCO's reference device). The bias loop bench now shows the loop's margin at every corner.

Trim reach off centre under mismatch
   The summing mirror of 8 um2 devices moved the ring by 3.6 % sigma, about three trim steps, and one tt sample searched code 22 against 17 nominal. At ss_cold that sample ran out of reach (code 31 at 48.42 MHz). The summing mirror is now 512 um2 a device and the VCO's reference device 136 um2, with 17/16 of the bias diode's width to raise code 16 by about 6 %. Ten ss_cold samples now give about 2.5 % sigma at code 31, and the same seed trims to 50.07 MHz.

Sweep steps scattered between settle times
   Steps moved by up to 0.028 MHz between two settle times, with no trend from code to code. Interpolating the sharp edge of ``vco_out`` scattered each edge by about 50 ps, and 0.5 ns steps added more. The sweep now times the ring node with steps of at most 0.3 ns, and two settle times (200 and 400 ns) agree within 0.01 MHz on every step.

Threshold moving with input level
   The midpoint of the 60 and 40 MHz bit-centre levels grew from +34 mV at 5 mV to +69 mV at 50 mV at tt, and 40 MHz bits read as ones at ss_cold from 20 mV. The regenerator's first stage (L = 1 um with a MOS load) turned the limiter's edge into a ramp, so its delay followed the limiter's slew, which steepens with level (2.0 ns at 5 mV and 0.56 ns at 50 mV, 20 to 80 %). The ring's edge centre moved by only 0.07 ns. The regenerator now squares the edge first with an AC-coupled squarer biased at a replica's trip point, built from the limiter's devices, and adds its matching delay after the edge is square. The midpoint stays within -6 and +5 mV from 5 to 50 mV at every corner.

Matching delay shorter at 60 MHz
   A single loaded delay stage read 2.68 ns at 40 MHz and 2.36 ns at 60 MHz at ss_cold, because its slow edge had not settled within half a 60 MHz period. The delay is now two loaded stages, which also keeps the rising and falling delays equal.

Delay stages scaling against the ring
   Delay stages of regular devices slowed by 1.42 times from tt to ss_cold, against 1.29 times for the LVT ring. LVT delay stages scale by 1.30 times.

Trim reach at the passive crossings
   At ss with resistors and capacitors low, code 0 runs at 52.06 MHz, and at ff with them high, code 31 runs at 46.15 MHz, so the trim cannot reach 50 MHz there. The ring's current follows the bias resistor, and the passive corners move it more than the reach was centred for (the reach was checked at the slow-hot and fast-cold crossings only).

   The ring's loads are MOS, so at a fixed current the passives move it by at most 0.5 %, while the old bias, 2 (VDD + Vgs) / R, moved with the resistor's +14/-15 %. What the ring needs instead is a current that grows about 1.33 times from 1.62 V to 1.98 V, is about 1.08 times higher at ff than at ss and 1.06 times higher hot than cold, within about +/-11 % at every corner (Bias and the ring's reference, section Budget). The ring's reference is now the sum of Vgs/R, 1.5 times (VDD - Vgs)/R and a long PFET on the supply, and the comparator's tail has its own sink on the loop. Code 0 now runs at 45.62 MHz at ss with passives low and code 31 at 53.65 MHz at ff with passives high, and every corner and crossing trims into 49.28 to 50.16 MHz (Crossings, section The ring's reference).

Reference terms without a resistor
   We first tried to drop the resistor from the ring's reference altogether. Every term without one grows far too steeply with VDD: from 1.62 V to 1.98 V at ss and -20 C, a long PFET on the supply grows as VDD to the power 4.7 and a PFET and NFET diode stack as 5.5, where the ring wants about 1.35. A triode NFET in place of the resistor grows as 1.8, but it loses 38 % from -20 C to 85 C, where the ring wants 5 % more. Such terms can only share the current with resistor terms, so the reference keeps the resistor in two of its three terms and the resistor corner still moves it by about +/-11 %.

Zero-TC diode out of headroom
   A Vgs/R term from a regular NFET diode near its zero-TC point (about 1.1 V) has the temperature slope the ring wants and no supply slope. In the Vgs-referenced loop its Vgs sits under the follower's Vgs and the PMOS copy's saturation voltage, about 1.8 V in all, so the loop cannot hold it at 1.62 V. The loop keeps its lvt device.

Weights of the reference set by hand
   Weights fitted to the ring's frequency per microamp at 20 uA, with the ring's frequency taken as a power of the current, put the supply PFET at W = 5.5 um. The reach deck then gave code 0 at 48.08 MHz at ff, -20 C, 1.98 V with passives low, only 0.9 % under the bound, because the fit read the slow and fast crossings a little differently from the real sum. Four more reach runs over the PFET's width and the supply branch's copy set W = 5 um and a copy of 1.5, which leaves that crossing at 46.72 MHz and the worst code 31 at 53.53 MHz.

Comparator tail too weak on a short copy
   The first own sink for ``pbias`` was one lvt device of W = 28 um and L = 1 um, meant to carry seven times the loop's 2.3 uA. It carried 8.2 uA at tt and 6.7 uA at ss_cold, half of what its W/L promised, since the short device carries less per unit W/L than the L = 2 um loop device. It is now W = 68 um, 15.7 uA at ss_cold as the old tail was. The loop node now carries 164 um2 of gate against 112 um2 before, and the bias loop's worst margin fell from 72.9 to 63.3 degrees.

Model row moved by the new bias
   With the three-term bias the model bench read ``error_40_pct`` 25.31 at tt, against 11.36 for the old bias in the same command on the same machine (``signoff sim signoff/hunil.toml model --corner tt,ss_cold,ff_hot``). The transistors hardly moved (-89.3 against -87.4 mV on the 40 MHz bits), but the model went from -97.3 to -111.9 mV. Its coupling below f0 comes from Adler's limit on the phase 5 MHz below f0, and that limit fell from 34.9 to 30.5 MHz, which is about 1.2 degrees, or 67 ps, more phase at that offset. A bias with code 13 at tt (f0 49.98 MHz) still read 16.5 %, so the searched code alone does not explain it. The receiver itself decides every bit at the three corners, so we take this as the model's sensitivity to its one fitted phase (R22 of the design review points at the same fit), and the row stays open.

Stretch row at 1 mV worse at ff_hot
   With the three-term bias, the rx deck at 1 mV read 7 bit errors at ff_hot in the 2-core CI run of commit 5b0b0ed, against at most 2 with the old bias, and 1 and 2 at tt and ss_cold. The searched code at ff_hot moved from 15 to 11. The cause was not traced. The row is a stretch row and gates nothing, and the 5 mV rows hold at every corner.

Decision path
-------------

Latch blind at ss_cold
   The first latch had PMOS inputs, and the preamp outputs near 0.8 V left them under threshold at 1.62 V and -20 C, which showed as 13 mV of apparent offset. The latch is an NMOS-input strong-arm stage with PMOS precharge and a NAND set-reset stage.

Preamp gain
   The cross-coupled load was 0.64 of the diode's W/L instead of 0.8, which gave a gain of 5.8. At 0.83 the gain is 13 to 16.

Offset at the wrong common mode
   The offset bench first sat at 0.1 V. A phase sweep showed both filter outputs near 15 mV at f0, so the bench now works at 30 mV, which moved the sigma from 2.74 to 2.40 mV.

Set-reset stage in the operating point
   The set-reset latch sits metastable at mid-rail in the DC solution and draws crowbar current, so currents are taken from transients only.

Drift measured before the ring settled
   The first drift bench read the held code's frequency 1 us after the supply ramp, while the limiter's coupling capacitors were still settling its bias. It read 46.9 MHz at 27 C against 49.7 MHz in the trim bench, and reported 8.7 % of drift. The frequency is settled within 2 us, so the bench now measures from 3 us.

Range bench decided before the bias had started
   The range bench took its first decision, 30 mV on ``inp``, 340 ns after a 20 ns supply ramp. At ss_cold the bias needs about 0.6 us to settle, so the preamp had almost no tail current, and the extracted comparator decided on the 98 mV imbalance that the ramp had coupled into its outputs. The schematic got it right by chance. The receiver first decides after its trim, so the bench now waits 2 us before its first level (``runs/comparator_range.md``).

Detector gain at ss with passives low
   ``pd_gain`` read 5.96 % against its 5 % limit at ss, -20 C, 1.62 V with resistors and capacitors low, and 4.9 % at ss_cold. Both lead and lag cases came out short (+0.1838 V and -0.1767 V against 0.1879 V), so most of the error was a common gain loss. The cause was the output buffers. A 2 um PFET and a 1 um NFET do not have equal on-resistances, as their comment claimed. At ss, -20 C and 1.62 V they are 2.25 kOhm and 0.91 kOhm, and 1.74 kOhm and 0.82 kOhm at tt. A pulse into the 30 kOhm filter resistor then averages at the capacitor to its duty times about (R + rn) / (R + rp), which costs about 5 % with the resistor at its low corner. Four times the buffer widths in the run folder's netlist moved the error there from 6.1 % to 3.1 %, which confirmed it.

   The buffers are now an 8 um PFET and a 2 um NFET. Both are between 0.35 and 0.58 kOhm from ss at -20 C to ff at 85 C, and they differ by at most 95 Ohm, about 0.4 % of the filter resistor. ``pd_gain`` is now 2.05 % at ss with passives low and 1.43 % at tt (``runs/pd_gain.md``). The phase detector grew from 464 um2 to 685 um2.

   The drawn detector keeps an asymmetry of about +/-1.7 % between lead and lag, against 0.35 % for its schematic with the same buffers. It comes from the packed tracks of the detector's channel. The dn buffer's output runs next to its own input (2.7 fF from ``dn`` to ``dn_b``, against 0.4 fF on the up side), and ``dn_b`` sits next to ``dn_x`` (2.9 fF against 0.65 fF). The values at lead and at lag fit a dn path about 50 ps slower than the up path.

Layout
------

Contact cuts on shared ring sides
   Neighbouring transistors share the side of their guard rings. Written as a hierarchy, each generator cell cut its own contacts, and where two rings of unequal height met the two rows of cuts did not line up (licon.2, 44 places in the comparator). The script now flattens each cell before writing it, so Magic cuts one row over the merged tap.

Well notches between PFETs
   Each PFET's well followed its own ring, and a short device between two tall ones left a notch narrower than the 1.27 um well spacing (nwell.2a). One well rectangle now covers each PFET row.

Supply stubs too close for via2
   A source stub and the next ring's tap stub land on the same supply track 0.39 um apart, under the via2 pitch (met2.2, via2.2). Stubs of one net closer than 0.6 um now share the via2 on their left and are joined on metal2.

Offset row run on the schematic
   With the bias listed as a cell with ``layout = ""``, the sign-off ran ``comparator_offset`` on every schematic and failed it as met on the schematic only (2.74 mV). The bias schematic now comes in as a bench include, so the comparator and filter are extracted.

Clock coupling offsets the drawn comparator
   The extracted comparator reads -1.1 to -1.7 mV of offset across the three corners, where its schematic reads +0.1 to +0.3 mV. The ``clk`` track was packed between ``node_a`` and ``pre_p`` and coupled 3.3 fF into ``pre_p`` against 0.2 fF into ``pre_n``, which alone moves the offset by -2.7 mV, and 3.5 fF into ``node_a`` against 0.1 fF into ``node_b``, which takes back about 1.5 mV. The clock now runs on its own track beyond all the others and couples at most 0.3 fF into each of the four nets. Its place in the packing is left empty, because repacking the channel without it moved ``set_n`` next to ``node_a`` and ``pre_p`` and gave -0.8 mV from the latch instead. The drawn comparator now reads +0.3 to +0.6 mV (``runs/comparator_range.md``).

Magic ignores script errors
   Magic exits with status 0 after a Tcl error in a script given on its command line. The layout script catches its own errors and exits with status 1, and ``make layout`` also checks that every GDS was written.

Chip-level model
----------------

A chirp measured the hold range, not the lock range
   The first model bench took the half-range from a chirp at 5 mV, the tone moving away from f0 at 6 MHz/us from a locked start. At tt the ring followed it to f0 + 30 MHz, while bench ``lock`` finds lock-in only to 22.7 MHz. A ring that is already locked holds on well past the range over which it can pull in, and the model's first-order equation has no such hysteresis. The receiver needs lock-in, because every tone change starts from the other tone's lock. The bench then bisected lock-in as bench ``lock`` does, the tone switched on at a free-running ring, with one offset on each side in every run, until the fit moved to the phases 5 and 15 MHz off f0.

A level step put a step on the channel
   The first level run changed the source level at an arbitrary phase of the tone. The jump went through the channel's high-pass as a slow transient, and the pin read 23.7 mV at the 10 mV setting. Every tone segment now starts at zero phase and holds a whole number of cycles, so a level changes where the tone crosses zero.

The ring's phase near f0 does not fit its lock range
   At tt the delays 5 MHz either side of f0 gave a locked phase of 8.8 degrees, which the general equation can only meet with a half-range of at least 32.7 MHz, against 22.6 MHz of lock-in below f0 (30.1 MHz above). A constant phase offset on the ring's edge was tried as the missing term, fitted with the delays 15 MHz off f0, but no offset from -0.3 to +0.3 cycle made the phases and the half-range agree, because such an offset shifts the delays oddly about f0 just as the locked phase does. The ring also pulls in differently above and below f0. The model was given its own K and coupling on each side and took the edge offset as a time. Where a side's half-range was below what its 5 MHz phase allowed, it kept the phase and took Adler's limit, with the phase 15 MHz off f0 printed beside the model's as an unfitted check. That fit was replaced later (see the 60 MHz entry below).

Noise dropped and doubled ref edges in the model
   The model first added its noise to the tone's phase. Each new noise value could jump the phase back over a crossing or past one, and a 40 MHz bit with a missing ``ref`` edge read -570 mV instead of -345 mV. The noise now moves each ``ref`` edge in time by its own phase, so it can neither drop an edge nor add one, and it still enters the phase equation as the tone's phase.

The drift bench ended CI alone
   The drift bench ran the trim logic's search in ``d_cosim`` and then its three temperatures, one after another, and signoff started it 39 minutes into CI. It was the only run left for the last 4 minutes. It now takes the code from the logic's own rule applied to a sweep at 27 C, which the trim rows check against the logic itself. At tt it found the same code (13) and the same drift (-7.556 %) in 367 CPU s on a lightly loaded machine (``signoff sim signoff/hunil.toml drift --corner tt``), where the old bench took 1,082 CPU s in CI.

Short level segments moved the model by 7 %
   With level segments of 0.35 us, measured over their last 175 ns, the phase 5 MHz below f0 at tt read smaller than over 250 ns, and the model's 40 MHz level went from -95.5 to -102.9 mV, so ``error_40_pct`` read 17.1 against 10.2. The segments are 0.5 us again. The model's agreement then rested on that one phase for every side that fell back to Adler's limit, so it had to be measured over enough cycles.

The logic bench's one-count slack hid a wrong bound
   The logic bench accepted a code one below the expected one when the expected code's count sat on the boundary, to allow for the gate's phase. A search that compares the count with ``>=`` instead of ``>`` ends exactly there, one code low, so the planted fault passed. A part whose 4 us gate holds a whole number of ring cycles has an exact count, so the bench now gives it no slack on the low side, and each corner has parts at exactly 200 counts on code 31 and on its nominal code. The fault now fails six cases.

The model read the 60 MHz side low
   On a pattern with runs of up to six equal bits at tt, the model as it stood read the 60 MHz bits 7 % low and the 40 MHz bits 10 % high in magnitude (89.53 against 96.62 mV and -95.96 against -86.91 mV, on today's ring with its trim units merged). We compared the ring's edge delay and the detector's pulse widths over the same 50 ns windows. Two causes showed. The transistors' ``up`` pulse was longer than the model's in every cycle on both tones (56 ps at 40 MHz, where ``up`` is the lagging pulse), because the drawn detector's ``dn`` path is slower. The detector bench measured only a lead, so the model had folded this skew into a level 2 % high, where it acts as an offset that grows with the tone. Above f0 the ring's edge also came 58 ps later than the model's at 60 MHz, because the K fitted there from the lock-in range (+0.07) bends the phase the wrong way. The detector bench now measures a lead and a lag, and the model carries the skew as a later end of the ``up`` pulse. Each side's K and c now come from its phases 5 and 15 MHz off f0, which bracket the tones, and K is negative on both sides. The 60 MHz bits then read 93.87 against 96.62 mV. The 40 MHz bits read 10.2 % high, because the two-point fit puts the ring 92 ps early there (203 ps at ss_cold), so that side now carries the larger error.

Buffered edges timed between time points
   The phases 5 MHz off f0 were first timed on ``ref`` and ``vco_out``. Their edges cross the whole supply within one 0.3 ns time step, so each interpolated crossing scattered by about 100 ps, and two tt runs whose segments were the same up to that point gave 10.61 and 10.14 degrees above f0 and 7.16 and 8.20 degrees below. Through the two-offset fit the bench read ``error_40_pct`` 8.3 in one and 1.5 in the other. The phases are now timed on the limiter's output and the ring's first node, whose edges span several time points, and the buffered edges only pair them up. A 0.5 ns step then moved the 5 MHz phases by less than 0.1 degree and the 15 MHz ones by up to 0.4 degree. The step stays at 0.3 ns, because at 0.5 ns the transistors' own 60 MHz level moved by 5.5 %.

The ring node timed at its mean read the 40 MHz side high
   On the three-term bias the model read the 40 MHz bits 6.5 to 14.5 % high in magnitude at the three corners, within 0.5 % of the row's limit at ss_cold, with its ring edge 126 ps early at tt and 198 ps at ss_cold over the bits with long runs. A copy of the bench with a 40 MHz and a 60 MHz segment added after the fitted ones, read but not fitted, showed two causes. The ring's output buffer switches ``ring1`` near 0.70 V at ss_cold, below the node's mean of 0.78 V where the phases were timed, and the tone's pull slows the node's falling edge below f0 (0.14 V/ns at mid-supply 15 MHz below f0 against 0.36 V/ns at f0). The delay from the mean crossing to ``vco_out`` was therefore 193 ps longer at 40 MHz than the average the edge offset took. The channel also passes 4.52 mV at 35 MHz and 4.75 mV at 45 MHz for 5 mV at the source, but the fit held both phases below f0 at one K and read it at the level's highest pin, 4.89 mV, which put about 30 ps too much delay on the 40 MHz tone at tt and ff_hot. The bench now times ``ring1`` at the level whose crossings predict ``vco_out`` with the least spread over the five 5 mV segments, and keeps each side's K at its own segments' pin levels, with the coupling that holds the wide segment's phase at its own level. ``error_40_pct`` went from 13.74, 14.53 and 6.48 to 11.19, 5.94 and 4.61 (tt, ss_cold, ff_hot). At tt the equation's shape still leaves the ring edge 62 ps early in the 40 MHz segment, because the phase below f0 is nearly linear out to 10 MHz and one K per side cannot bend that late (Chip-level model against the transistors, section The 40 MHz side).

A fault that stops the bench is not a caught fault
   The planted injection fault (the VCO's injection pair tied off as dummies) stopped the model bench at its first lock check at every corner, so ``model_40`` gave no value. signoff counts a fault as caught only when a row goes from pass to fail with a value, and the CI run of 9f52748 failed on it. The planted fault is now the phase detector's two inputs swapped at the receiver's top, which the model's block runs do not see but its transistor run does. On a patched copy it read ``error_40_pct`` 205.27, 207.35 and 198.39 at tt, ss_cold and ff_hot, with ``error_60_pct`` above 200 at each (``runs/model.md``).

Power-down and blockers
-----------------------

The limiter had an ``en`` pin and no power-down
   The first commits of the power-down work gave the limiter an ``en`` port without using it, while its redesign against blockers waited on a branch. The CI run of those commits read 154.5 uA in standby at tt and four nodes between the rails. The limiter now has one header a stage and every stage output held at vss, and the standby deck reads 5.6 nA at tt with no node between the rails (``signoff sim signoff/hunil.toml standby --corner tt``).

The ring's reference crept up in standby
   With ``nbias`` held at vss nothing drove ``pref``, which rose through its own diode, and its 17 pF of gates left the trim units conducting about 1 uA 2 us after ``en`` fell. ``pref`` is now pulled to vdd, and ``control`` and ``pctl`` to their off rails.

The standby deck spent its time on a fine step
   The standby transient first kept the 0.1 ns print step as its largest step through 50 us of standby, and took 208 CPU s at tt. Its largest step is now 20 ns, and the receiver is powered down 1.5 us after the supply, once the bias and ring run, which brought it to 60 CPU s at tt.

A hold device the rows did not miss
   Removing the regenerator's gate hold (``XHG``) was the first candidate for the planted standby fault, but the gate still went to vss through the replica's resistor, and no row failed. Removing the limiter's output hold was not caught either, because the last stage's nfet, its gate tied to its output through the feedback resistor, discharges ``lim`` to near vss once the header opens. The planted fault is the ring's ``control`` hold, whose removal leaves two nodes between the rails at tt.

One supply for three stages
   With 10 Ohm of supply impedance the limiter's stage loops, closed through the shared supply, had a phase margin of -4.7 degrees at tt, and with 1 Ohm and equal headers stage 1's rail moved the shared supply by -3.5 dB at ff_hot. Stage 1's header is now narrow (W=2) with 9 pF on its rail, and the stability bench feeds the macro through 1 Ohm. The rail's response is then -16.9, -18.4 and -20.3 dB and the worst stage margin 52.2, 49.7 and 60.6 degrees at tt, ss_cold and ff_hot.

Split feedback without selectivity
   A three-stage limiter whose feedback resistors were split, with a MOS capacitor at the middle and each stage behind its own MIM and resistor, peaked near 20 MHz. The stage loop through the middle node made each section second order below 10 MHz, and the stages' own poles took 8.6 dB between 28 and 72 MHz, so the gain at 13.56 MHz stood 6.6, 12.7 and -2.1 dB above the band's lowest at tt, ss_cold and ff_hot. The sections' corners must sit near 25 MHz with the stage poles well above 100 MHz, which this stage current does not give.

Shunt-feedback stages loaded by the next section
   A first five-stage cut used shunt-feedback stages, each fed from the previous one through a MIM and an input resistor into its gate (10 kOhm in, 60 kOhm of feedback, gain 6 on paper). The next stage's 10 kOhm input resistor loaded each output, so the inverter's own gain fell to about 5 and a stage gave only 2.8 at 200 MHz. The chain read 42.9, 39.6 and 40.8 dB at tt, ss_cold and ff_hot (plain ngspice on a copy of the limiter bench). The stages now drive a diode-connected inverter as their load and have no feedback resistor, so the next section sees a low output resistance and the gate sees only its own section.

A servo node that was not an AC ground
   With a 10 x 10 um lvt capacitor (about 0.75 pF) on each servo node, the node sat near 16 kOhm at 13.56 MHz, far from ground next to stage 1's 5 kOhm section resistor, and stage 1 with its section gave only 0.7 dB more at 40 MHz than at 13.56 MHz. Each servo capacitor is now about 3 pF (6 pF on stage 1), and the servo resistor was shortened to keep the loop crossing near 4 MHz.

Input noise with a high input resistor
   A 15 kOhm input resistor with a 0.59 pF capacitor and a narrow stage 1 (W = 1 and 2.33 um) gave 14.6, 13.4 and 18.8 nV/rtHz at tt, ss_cold and ff_hot (plain ngspice on a copy of bench ``noise``), about twice the three-stage limiter's. Stage 1's input pair and the input resistor set most of it, and stage 2's resistor most of the rest. Section 1 is now 5.9 kOhm with 1.58 pF, stage 1 is W = 2 and 4.67 um, and section 2 has half the resistance of the later sections, which gives 8.5, 8.2 and 10.3 nV/rtHz (bench ``noise``). The receive decks now apply 10.3 nV/rtHz.

Stage 1's rail with five stages
   With a W = 3 um header and 9 pF on ``rail1``, 1 V on stage 1's header moved the shared supply by -10.6 dB at ss_cold, because four stages of gain now follow stage 1 instead of two. The rail capacitor is now about 18 pF, and the later stages' load inverters went from L = 1.2 to 1 um, which takes about 3 dB of gain off the chain. The response is then -22.3, -17.2 and -18.0 dB at tt, ss_cold and ff_hot (bench ``stability``).

Diode loads short of the rails
   With every stage loaded by a diode-connected inverter at L = 1 um, ``lim`` swung only from 0.26 to 1.72 V at ff_hot on 5 mV (0.08 to 1.66 V at tt), and the weaker injection cut the ring's lock half-range to 18.3, 14.3 and 13.8 MHz at tt, ss_cold and ff_hot (bench ``lock``), against 22.7, 18.0 and 20.4 MHz with the three-stage limiter. The model bench then failed at ss_cold and ff_hot, because the ring no longer locked 15 MHz below f0, where the model fits its injection. We first put a plain inverter after stage 5 (lvt, W 1 and 2.33 um, L = 0.35 um, its pfet under its own header, ``lim`` held low by an nfet on ``enb``). The lock half-range went to 27.9, 24.4 and 25.3 MHz, but the model's fit then asked for an injection strength K of -1.25 and -1.72 at ss_cold and ff_hot, outside the -1 to 1 its form allows, and the shared supply's response to stage 1's rail peaked at +14.4, +12.0 and -4.4 dB near 24 MHz (bench ``stability``), the supply loop of R31 closed through 20 dB more gain. A buffer of W 0.42 and 1 um gave -0.8 dB at tt and +15.1 dB at ss_cold. The buffer was dropped, and only stage 5's load went to L = 3 um. That gives 15.7 and 17.3 MHz of half-range at ff_hot and ss_cold, and the shared supply's response reads -18.3, -12.2 and -16.1 dB at tt, ss_cold and ff_hot.

The supply loop at ss, -20 C and 1.98 V
   At the crossing of the slow devices with the high supply, the five-stage limiter's gain rises to 72.1 dB, and 1 V on stage 1's rail moves the shared supply by +5.7 dB through 1 Ohm, a resonance near 24 MHz (``runs/crossings.md``). Twice the rail capacitor (about 36 pF) gave -2.8 dB, four times (about 72 pF) -9.8 dB, and a res_high_po of W 0.7 and L 2 um in series with stage 1's header -2.6 dB, all at that crossing with bench ``stability``. None of these landed, because each needs the receiver's runs again and four times the capacitor is over 8,000 um2 of MOS capacitance. It is open in ``signoff/pending``.

A blocker above the band
   The high-pass sections that take 13.56 MHz down pass 100 MHz. On the blocker bench at tt a 100 MHz tone 6 dB over the 60 MHz tone at ``rx_in`` stuck the decisions (19 errors in 32 bits at every level from 6 to 24 dB), and the largest 100 MHz tone with no error is 8 dB under the wanted one (``runs/blocker_100.md``). The ring rejects a tone outside its lock range, but the regenerator squares whatever dominates the limiter's zero crossings, so ``ref`` follows the blocker. No fix was tried. A low-pass section in the limiter or a regenerator driven from the ring's side would be the places to start.

1 mV at ff_hot on the five-stage limiter
   With 1 mV at the transmitter the CI run of 8d23676 read 3 bit errors at ff_hot and none at tt and ss_cold. In the trace (``runs/trace_1mv.md``) every 60 MHz bit-centre level is 230 mV or more and the 40 MHz ones come up to +53 mV, so the errors are 40 MHz bits. On 0.90 mV of 40 MHz tone the limiter reaches only 47 % of the supply, because 40 MHz is the low edge of its band and its high-pass sections sit highest at ff_hot. The ring, at 49.25 MHz free-running, then slips between 43 and 50 MHz instead of holding the tone. No fix has landed. More gain at 40 MHz at ff_hot, or sections that sit lower at that corner, is where the next attempt starts.

The wake-up sweep that signoff refused
   ``make wake-record`` first failed in every run, because ``signoff sim --at wake_us`` refuses a parameter that the deck uses only inside another expression (``en_on``). The rx deck now prints ``wake_us`` through a ``.csparam``. The sweep also found two or three cases a run, since rows with settings of their own (1 mV, 1.62 V) run beside the bench's own case. ``scripts/error_sweep.py`` now reads the case with the shortest folder name, and the target fixes ``vin_mv=5`` so that the 1 mV case is not run at all.

The model at the code the receiver searches
   The model bench compared the model with the transistors at the code its own search picks from a short sweep, 23 at ss_cold, where ``model_40`` read 14.97 %. The rx deck's search ends on 22 there, because code 23 runs at 50.13 MHz, a count of 200.5 in the logic's window. Compared at code 22 with the same parameters, the 40 MHz level read -92.63 against -77.54 mV, 19.47 % off (``runs/model.md``). Two causes showed. The equation through the ring's phases 5 and 15 MHz below f0 gave 18.0 degrees at the 40 MHz tone against the ring's 16.2, because below f0 the ring's phase stays nearly linear out to 11 MHz and then bends. The detector's one skew (51 ps at ss_cold) was also too small when the ring leads, which it does below f0. The bench now fits each side 7 and 13 MHz off f0, on either side of the band where a trimmed part's tones sit, and the detector run measures the skew with each input leading (38 and 63 ps at ss_cold). The 40 MHz level at code 22 then reads 11.15 % off, the largest error at any corner and code.

   Skews read from the tone run's filter outputs, with the ring's own edges, brought that to 7.50 %, but they come from the figure the model is compared on, and with the planted swap of the detector's inputs they left the model outside its range, so the bench gave no value. They were dropped.
