Hunil receiver datasheet
========================

Hunil is a hard macro that receives 40/60 MHz BFSK at 5 Mb/s from a capacitive body channel on SKY130 at 1.8 V. A five-stage limiter with a high-pass section before each stage amplifies the received tone and injects it into a three-stage current-starved ring oscillator that free-runs near 50 MHz. The ring locks to the tone, and its phase against a squared copy of the tone lags for 40 MHz and leads for 60 MHz. A tri-state phase detector and an RC filter turn that phase into a differential voltage (``up_f - dn_f``), and a clocked comparator decides each bit on the rising edge of ``sample_clk``. A 60 MHz tone reads as 1.

The macro has two parts. ``hunil_rx`` is the analog receiver, and ``hunil_trim`` is a small block of logic that trims the ring's free-running frequency to 50 MHz at production by counting ring cycles against a 10 MHz reference. The SoC stores the code that the search finds and loads it at every boot.

Pins
----

Receiver ``hunil_rx``:

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Meaning and range
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
   * - ``vss``
     - ground
     -
   * - ``en``
     - in
     - High to receive, 0 or VDD, from the SoC's always-on domain. Low opens every path from ``vdd`` and holds the internal nodes at the rails (see Power-down and wake-up).
   * - ``rx_in``
     - analog in
     - From the receive electrode. It is AC-coupled inside the macro through 1.58 pF into 5.9 kOhm, the limiter's first high-pass section, whose corner is near 18 MHz at tt (15 to 22 MHz over the corners, ``doc/limiter_budget.rst``). The receiver made no bit errors from 5 mV to 50 mV peak of the larger tone (see the results).
   * - ``sample_clk``
     - in
     - Bit clock, 0 to VDD, 5 MHz. Its rising edge must fall at the bit centre. The comparator's latch decides on the rising edge and is precharged while the clock is low. The testbenches drive it with a 50 % duty cycle through two inverters. Stop it low in standby: the standby currents below hold only with the clock stopped, because a running clock switches the comparator's precharge devices every cycle.
   * - ``trim4`` to ``trim0``
     - in
     - Trim code from ``hunil_trim``, 0 or VDD. A higher code runs the ring faster.
   * - ``vco_out``
     - out
     - Ring output, rail to rail, near 50 MHz once trimmed. It drives the trim logic's ``vco_clk`` through one gate, and the testbenches load it with one small inverter and 2 fF.
   * - ``rx_data``
     - out
     - Decided bit, 1 for 60 MHz. It changes shortly after each rising edge of ``sample_clk`` and holds until the next. The testbenches load it with 5 fF and read it 1 ns before the next rising edge.

Trim logic ``hunil_trim``:

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Meaning
   * - ``ref_clk``
     - in
     - 10 MHz reference from the tester during a search. At boot any clock of 1 to 10 MHz loads a stored code.
   * - ``vco_clk``
     - in
     - ``vco_out`` through one gate.
   * - ``rst_n``
     - in
     - Asynchronous reset, released on the second ``ref_clk`` rising edge after it goes high. Reset sets the code to 16 (5'b10000) and clears ``trim_done``, ``trim_error`` and ``count``.
   * - ``en``
     - in
     - The receiver's ``en``, synchronised to ``ref_clk``. A search opens its first window only after ``en`` has been high for 20 reference cycles (2 us), and ``en`` falling once the windows have begun ends the search with ``trim_error``.
   * - ``test_mode``
     - in
     - Synchronised to ``ref_clk``. A rising edge starts a search. When it falls the code holds, and a search still running stops where it is.
   * - ``code_in[4:0]``, ``code_load``
     - in
     - Stored code. While ``test_mode`` is low, every ``ref_clk`` rising edge with ``code_load`` high copies ``code_in`` to ``trim``. These two pins have no synchroniser.
   * - ``trim[4:0]``
     - out
     - Code to ``trim4`` to ``trim0`` of the receiver.
   * - ``trim_done``
     - out
     - The search has finished and ``count`` is valid. It stays high until the next reset or search.
   * - ``trim_error``
     - out
     - The search was void, because a window counted no ring cycle or ``en`` fell during the windows. The code returns to 16 and ``trim_done`` stays low. It clears at the next reset or search.
   * - ``count[8:0]``
     - out
     - Ring cycles counted in the 4 us window of the final code. It saturates at 511.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, 1.8 V nominal
   * - Temperature
     - -20 to 85 C
   * - Data
     - BFSK, 40 MHz for 0 and 60 MHz for 1, 5 Mb/s
   * - Input level at ``rx_in``
     - 5 mV to 50 mV peak of the larger tone, through a body channel of 40 to 50 dB loss from 10 to 100 MHz
   * - Preamble
     - 8 alternating bits before the data in the rx and held testbenches, 4 in the level bench
   * - Sample clock
     - 5 MHz, rising edge at the bit centre (100 ns after each transmitted bit boundary in the testbenches)
   * - Reference during a search
     - 10 MHz, no signal at ``rx_in``

The corners that CI runs are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The other crossings of these ranges were run once outside CI (``runs/crossings.md``), and one of them is a known limit (see below).

The macro does not recover the bit clock. The SoC must place the rising edge of ``sample_clk`` at the bit centre. There the filter (time constant 14.4 ns at tt and 11.5 to 17.6 ns over the corners, in the model bench's detector run) has had 100 ns to settle after a tone change, including the 180-degree phase step of ``runs/phase_step.md``. An earlier edge has not been run.

Start-up from the supply
------------------------

The bias is self-biased and has its own start-up circuit. No pin has to be driven for it to start.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Event after the supply ramp starts
     - Time
     - Source
   * - Bias current within 0.020 % of its operating point (10 ns and 1 us ramps)
     - read at 3.5 us, at tt, ss_cold and ff_hot
     - ``startup`` row, CI
   * - ``pbias`` within 20 mV of its final value (20 ns ramp)
     - 334 ns (ff_hot), 421 ns (tt), 591 ns (ss_cold), with the comparator's tail on the bias before the three-term reference
     - ``runs/comparator_range.md``
   * - Ring frequency settled at a held code
     - within 2 us at tt
     - design notes, drift bench
   * - First bit received with a held code (200 ns ramp)
     - 3.0 us, then 4 or 8 preamble bits
     - level and held benches

So the receiver is ready 3 us after the supply starts to ramp, once its code is in place. That is the shortest time we have run, not a measured least time. The three-stage limiter's coupling capacitors took the ring up to 2 us to settle. That was not measured again on the five-stage limiter, whose wake-up of 2 us is covered by ``wake_errors``.

The trim logic adds two ``ref_clk`` cycles for its reset release and, at boot, the few cycles of ``code_load`` (see the boot procedure below).

Power-down and wake-up
----------------------

With ``en`` low the receiver draws only leakage. The bias loop, its supply branch and its start-up are opened and ``nbias`` is held at vss, which turns off the ring's reference and starving devices. Each limiter stage has its own header, and every stage output is held low. A low ``lim`` leaves the ring's injection device holding the ring with ``vco_out`` low, and the regenerator's replica and squarer are cut with ``ref`` held low, so each phase detector flop sits in its static clear. No node that drives a gate is left between the rails. The trim code is held by ``hunil_trim`` and needs no reload after a wake-up.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Standby (``en`` low, ``sample_clk`` held low), larger of the readings 2 and 50 us after ``en`` falls
     - Current
     - Source
   * - tt
     - 5.9 nA
     - ``standby_current`` row, CI
   * - ss_cold
     - 2.2 nA
     - ``standby_current_corners``, reported
   * - ff_hot
     - 1.09 uA
     - ``standby_current_corners``, reported
   * - Receiving (``en`` high), tt
     - 660 uA
     - standby bench, before ``en`` falls

The standby bench also reads 21 nodes at both times: ``lim``, ``ref``, ``vco_out``, the detector's outputs and dynamic nodes, the filter outputs, ``rx_data``, ``nbias``, ``pbias``, and the control nodes of the ring and the bias. At every corner each sat within a tenth of the supply of a rail (``standby_held_nodes``). The limiter's inner stage outputs are held by the same kind of device as ``lim`` but are not among the nodes read.

After ``en`` rises the bias settles first, then the limiter's stages re-bias through their bias servos, and the regenerator's replica settles through its own coupling. The rx testbench powers the receiver down after its search and raises ``en`` 2 us before the first preamble bit, so every rx row at every corner is received after a wake-up (``wake_errors``). At 2 us every rx run of the CI run of commit adcc0a7 made no error at every corner, and ``make wake-record`` received the 32 bits without error with ``en`` raised only 1 and 0.5 us before the preamble at every corner (``runs/wake.md``). Shorter wake-ups were not run.

We specify 2 us of ``en`` high before the preamble, four times the shortest run that held, and the trim logic waits the same 2 us before a search opens its first window.

Results
-------

Every figure below comes from one of these runs.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What it is
   * - CI
     - ``.ci/run`` in a fresh clone on 2026-12-23, on 8 cores at commit adcc0a7 (the circuits and benches of 11766bb, which gave the same figures), recorded in ``runs/ci.md`` with its full tables in ``runs/signoff_table.md``. This is the sign-off record that the README's results table holds.
   * - rx runs
     - the rx deck's own printout in the same CI run, for figures that its rows judge at one corner only
   * - level
     - ``signoff sim signoff/hunil.toml level`` runs on the circuits of commit 5b0b0ed, before the five-stage limiter, at the codes its rx deck searched, with the seeded limiter noise (``runs/level.md``). They were not run again on the present circuits.
   * - crossings
     - each block's shortest bench, once, at the crossings outside CI (``runs/crossings.md``)
   * - noise
     - ``signoff sim signoff/hunil.toml noise --corner CORNER`` runs during design, before the layout and the last ring changes
   * - sweep
     - the sweep bench's frequency per code from the CI run above (``runs/sweep_codes.csv``)

The phase detector, filter and comparator are drawn, and every bench that holds one of them simulates its extracted layout with capacitance. The bias, limiter, regenerator and ring are simulated from their schematics with junction areas and estimated wire loads. The model rows, the bit error rate and the trim yield come from the chip-level model (``doc/model.rst``).

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 16 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlists
     - Run
   * - ``rx``: bit errors in 32 PRBS bits at 5 mV, after a wake-up
     - 0
     - 0
     - 0
     - 0
     - decision path extracted
     - CI
   * - ``rx_input``: larger tone at ``rx_in``
     - at most 5 mV
     - 4.86 mV
     - 4.87 mV
     - 4.84 mV
     - decision path extracted
     - CI
   * - ``rx_mismatch``: bit errors, 5 mismatch samples at tt
     - 0
     - 0 in each
     -
     -
     - decision path extracted
     - CI
   * - ``rx_low_one``: lowest 60 MHz bit-centre level
     - at least 20 mV
     - 76.7 mV
     - 96.1 mV
     - 93.5 mV
     - decision path extracted
     - CI
   * - ``rx_high_zero``: highest 40 MHz bit-centre level
     - at most -20 mV
     - -87.7 mV
     - -73.6 mV
     - -146.4 mV
     - decision path extracted
     - CI
   * - ``rx_overload``: bit errors at 50 mV
     - 0
     - 0
     -
     -
     - decision path extracted
     - CI (held bench at the stored tt code)
   * - ``rx_phase_step``: bit errors, 60 MHz tone 180 degrees late at each tone change
     - 0
     - 0
     -
     -
     - decision path extracted
     - CI (held bench)
   * - ``rx_blocker``: bit errors, 13.56 MHz blocker 6 dB over the 60 MHz tone
     - 0
     - 0
     -
     -
     - decision path extracted
     - CI (held bench)
   * - ``wake_errors``: bit errors, preamble 2 us after ``en`` rises
     - 0
     - 0
     - 0
     - 0
     - decision path extracted
     - CI
   * - ``rx_1mv``: bit errors at 1 mV (stretch)
     - 0
     - 0
     - 0
     - 3
     - decision path extracted
     - CI, missed at ff_hot
   * - searched trim code in the rx deck
     -
     - 14
     - 22
     - 12
     - decision path extracted
     - CI
   * - ``power``: supply power while receiving
     - at most 2.0 mW at tt
     - 1.088 mW
     - 0.556 mW
     - 1.936 mW
     - decision path extracted
     - CI (tt), rx runs (ss_cold, ff_hot)
   * - ``energy_1v62``: energy per bit at 1.62 V, tt (stretch)
     - at most 200 pJ
     - 146.3 pJ
     -
     -
     - decision path extracted
     - CI
   * - ``pd_split``: 60 MHz less 40 MHz bit-centre average
     - at least 60 mV at ss_cold
     - 164.3 mV
     - 169.8 mV
     - 239.9 mV
     - decision path extracted
     - CI (ss_cold), rx runs (tt, ff_hot)
   * - ``comparator_offset``: sigma of 30 samples at tt
     - at most 4 mV
     - 2.74 mV
     -
     -
     - comparator extracted
     - CI
   * - ``comparator_range``: wrong decisions, either input 0 to 0.8 V
     - 0
     - 0
     - 0
     - 0
     - decision path extracted
     - CI
   * - ``pd_gain``: detector and filter against VDD x 2.9/25
     - at most 5 %
     - 1.33 %
     - 3.35 %
     - 0.97 %
     - decision path extracted
     - CI
   * - ``pd_sign``: wrong signs from -150 to +150 degrees
     - 0
     - 0
     - 0
     - 0
     - decision path extracted
     - CI
   * - ``trim_freq``: free-running frequency after the search
     - 48.5 to 51.5 MHz
     - 50.02 MHz (code 14)
     - 49.53 MHz (code 22)
     - 50.11 MHz (code 12)
     - decision path extracted, as load
     - CI
   * - ``trim_monotonic``: falling steps, codes 0 to 31
     - 0
     - 0
     - 0
     - 0
     - decision path extracted, as load
     - CI, also in 10 mismatch samples
   * - ``trim_step``: largest step
     - at most 1.0 MHz
     - 0.75 MHz
     - 0.62 MHz
     - 0.83 MHz
     - decision path extracted, as load
     - CI, 0.88 MHz worst of 10 samples
   * - ``reach_high``: code 31, worst of 10 samples
     - at least 51.5 MHz
     -
     - 52.5 MHz
     - 63.6 MHz
     - decision path extracted, as load
     - CI
   * - ``reach_low``: code 0, worst of 10 samples
     - at most 48.5 MHz
     -
     - 38.2 MHz
     - 42.9 MHz
     - decision path extracted, as load
     - CI
   * - ``untrimmed_freq``: code 16
     - reported
     - 51.51 MHz
     - 45.91 MHz
     - 53.33 MHz
     - decision path extracted, as load
     - CI
   * - ``trim_drift``: code trimmed at 27 C, held from -20 to 85 C
     - reported
     - -5.79 %
     - -2.79 %
     - -7.09 %
     - decision path extracted, as load
     - CI (tt), ``make drift-record`` of 2026-12-21 (``runs/drift.md``)
   * - ``limiter_gain``: lowest from 40 to 60 MHz
     - at least 40 dB
     - 65.1 dB
     - 69.6 dB
     - 54.7 dB
     - schematic
     - CI
   * - ``limiter_rejection``: lowest in-band gain less the gain at 13.56 MHz
     - at least 10 dB
     - 21.2 dB
     - 14.7 dB
     - 27.1 dB
     - schematic
     - CI
   * - ``lock_range``: half-range around the searched f0
     - at least 11.5 MHz
     - 21.3 MHz
     - 17.3 MHz
     - 15.7 MHz
     - schematic
     - CI
   * - ``stability``: worst limiter stage
     - at least 45 deg
     - 81.3 deg
     - 77.1 deg
     - 86.2 deg
     - schematic
     - CI
   * - ``limiter_rail_loop``: shared supply against stage 1's rail
     - at most -10 dB
     - -18.3 dB
     - -12.2 dB
     - -16.1 dB
     - schematic
     - CI; +5.7 dB at the crossing ss, -20 C, 1.98 V (``runs/crossings.md``)
   * - ``bias_stability``: bias loop
     - at least 45 deg
     - 64.9 deg
     - 64.6 deg
     - 65.0 deg
     - comparator extracted, as load
     - CI
   * - ``startup``: bias after supply ramps, against its operating point
     - at most 5 %
     - 0.007 %
     - 0.001 %
     - 0.020 %
     - comparator extracted, as load
     - CI
   * - ``logic_bench``, ``logic_reset``: failures, unknown outputs
     - 0, 0
     - 0, 0
     -
     -
     - Icarus, no corner
     - CI
   * - ``flow_violations``, setup and hold slack
     - 0, at least 0 ns
     - 0, 8.75 ns, 0.116 ns
     -
     -
     - OpenROAD, slow and fast libraries with 5 % derate
     - CI
   * - ``model_40``, ``model_60``: model against transistors at the model's own code
     - at most 15 %
     - 5.41 %, 2.83 %
     - 6.71 %, 4.20 % (code 23)
     - 0.66 %, 0.17 %
     - model against the decision path extracted
     - CI
   * - ``model_40_rx_code``, ``model_60_rx_code``: the same at the rx deck's code
     - at most 15 %
     - 5.41 %, 2.83 %
     - 11.15 %, 0.73 % (code 22)
     - 0.66 %, 0.17 %
     - model against the decision path extracted
     - CI

The power row is the receiver alone. The trim logic's power is not in it, and no run has reported it yet.

Decision threshold against input level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At large inputs the injection is strong and both locked phases shrink toward zero, so any offset of the detector at f0 decides the 40 MHz bits. The level bench holds the code that the rx deck searched at each corner and receives 16 bits at 5, 10, 20 and 50 mV. The midpoint between the mean 60 MHz and mean 40 MHz bit levels stays between -3.1 and +8.6 mV from 5 to 50 mV at the three corners, and every bit level is at least 58 mV on its own side of zero (level run on the circuits of commit 5b0b0ed, before the five-stage limiter, decision path extracted, with the seeded limiter noise).

.. figure:: datasheet_level.png

   Lowest 60 MHz bit level, highest 40 MHz bit level and their midpoint against input level, from the level run in ``runs/level.md``.

Trim sweep
~~~~~~~~~~

.. figure:: datasheet_sweep.png

   Free-running frequency against trim code at the three CI corners, from ``runs/sweep_codes.csv`` (sweep run, ring from its schematic with the extracted decision path as its load).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Mean step
     - Largest step
   * - tt
     - 39.69 MHz
     - 51.51 MHz
     - 62.71 MHz
     - 0.743 MHz
     - 0.753 MHz
   * - ss_cold
     - 36.13 MHz
     - 45.91 MHz
     - 54.90 MHz
     - 0.606 MHz
     - 0.617 MHz
   * - ff_hot
     - 40.63 MHz
     - 53.33 MHz
     - 65.64 MHz
     - 0.807 MHz
     - 0.831 MHz

The sweep run's code 16 and largest steps are those of the CI run's rows.

Noise estimates
~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, and its devices are silent in a transient. The figures below are estimates from ``.noise`` (noise run, schematic). The comparator's were made before the layout and the last ring changes. The limiter's were made on the five-stage limiter of commit 5832e3a, whose last stage then had its load at L = 1 um instead of 3 um. CI runs neither.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - Limiter input-referred noise, 30 to 70 MHz, with the body channel as its source
     - 8.5 nV/rtHz
     - 8.2 nV/rtHz
     - 10.3 nV/rtHz
   * - Comparator preamp input-referred noise
     - 186 uV rms
     - 164 uV rms
     - 209 uV rms

The rx rows carry the worst limiter figure (10.3 nV/rtHz) at every corner as a seeded random source at ``rx_in``, from 1 us before the preamble. The comparator figure is not added to any transient.

Trim yield
~~~~~~~~~~

``make trim-yield`` runs the trim logic in Icarus on the model's ring over 1500 parts, 500 drawn around each CI corner's ring table with the ring's mismatch measured in the sweep's 10 samples at tt on the three-term bias (sigma 1.67 % at code 16, against 2.49 % on the bias before it). Every part trimmed into the 48.5 to 51.5 MHz window, from 49.22 to 50.24 MHz, and the untrimmed frequency at code 16 spread from 43.6 to 55.9 MHz (``runs/trim_yield.md``). The parts scale each corner's table as a whole, so they include neither mismatch between trim units nor the crossings of passives against transistors, which the crossings run covers for the nominal part.

A code trimmed at 27 C drifts by -5.79 % at tt (CI), -2.79 % at ss_cold and -7.09 % at ff_hot (``runs/drift.md``, runs of 2026-12-21 before the five-stage limiter) over -20 to 85 C, the larger drift at 85 C.

Bit error rate against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the chip-level model, 100,000 PRBS7 bits a point with the limiter's and the comparator's noise, both estimates (``make model-ber``, ``runs/ber.md``). The amplitude is the larger tone's peak at ``rx_in``.

.. list-table::
   :header-rows: 1

   * - Amplitude
     - tt
     - ss_cold
     - ff_hot
   * - 0.3 mV
     - 2.3e-1
     - 1.8e-1
     - 3.3e-1
   * - 0.5 mV
     - 1.3e-1
     - 9.6e-2
     - 2.0e-1
   * - 1 mV
     - none in 1e5
     - none in 1e5
     - 5.4e-2
   * - 2 mV
     - none in 1e5
     - none in 1e5
     - none in 1e5
   * - 5 mV
     - none in 1e5
     - none in 1e5
     - none in 1e5

.. image:: datasheet_ber.png

With the five-stage limiter the error rate falls off between 0.5 and 1 mV at tt and ss_cold and between 1 and 2 mV at ff_hot, where the ring slips on the weaker tone rather than failing on noise alone. The model's half-range is shorter than the transistors' lock-in, so it slips more at low input than the ring does (``runs/ber.md``).


Area
----

Only the decision path is drawn. Its areas come from the CI run (``signoff run signoff/decision_path.toml``), where each cell has no DRC violation and matches its schematic in LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - ``hunil_phase_detector``
     - 36.9 um x 18.6 um
     - 684.67 um2
   * - ``hunil_filter``
     - 54.6 um x 39.6 um
     - 2162.2 um2
   * - ``hunil_comparator``
     - 73.3 um x 24.2 um
     - 1775.6 um2

The limiter, ring, regenerator and bias are not drawn, and the trim logic's area from the flow is not recorded, so the macro's total area is not known yet. The drawn cells are shown in ``doc/layout.rst``.

.. image:: layout_hunil_phase_detector.png
.. image:: layout_hunil_filter.png
.. image:: layout_hunil_comparator.png

Trim procedure at production
----------------------------

The search is a successive approximation over the 5-bit code, MSB first, starting from code 16. For each trial the logic opens a gate of exactly 40 reference cycles (4 us) and counts ring cycles in the ring's own clock domain. A count above 200 (50 MHz) clears the trial's bit. One count is 0.25 MHz. The search ends on the highest code whose count is at most 200, and ``count`` then holds that code's own count, because the last trial that kept its bit measured exactly the final code. Only when no trial keeps its bit (code 0) does the logic open a sixth window to measure code 0.

Timing of a search
~~~~~~~~~~~~~~~~~~

The timing below comes from ``rtl/hunil_trim.sv`` at 10 MHz. Cycles are counted in ``ref_clk`` rising edges, the first being the first edge after ``test_mode`` rises.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Last edge
     - Time at 10 MHz
   * - ``test_mode`` synchroniser (2 flops) and edge detector
     - 3
     - 3
     - 0.3 us
   * - Settle before the MSB trial, counted while ``en`` is high
     - 20
     - 23
     - 2.3 us
   * - Trial 1 (bit 4): wait 2, gate 40, read 2
     - 44
     - 67
     - 6.7 us
   * - Trials 2 to 5 (bits 3 to 0), 44 each
     - 176
     - 243
     - 24.3 us
   * - Finish, ``trim_done`` set
     - 1
     - 244
     - 24.4 us
   * - Sixth window, only for code 0, then Finish
     - 44
     - 288
     - 28.8 us

So ``trim_done`` rises on edge 244, between 24.3 and 24.4 us after ``test_mode`` rises (3 + 20 + 5 x 44 + 1 = 244 cycles). When the search ends on code 0 it rises on edge 288, between 28.7 and 28.8 us. The first gate opens on edge 25, 2.4 to 2.5 us after ``test_mode``.

The settle is the receiver's wake-up time. Its cycles count only while ``en`` is high and start again if ``en`` falls, so a search started before ``en`` rises opens its first window 24 edges after ``en`` rises and sets ``trim_done`` 244 edges after it (logic bench, with ``en`` rising 30 ns, 130 ns, 2.33 us and 5.03 us after ``test_mode``). A ring that never starts counts nothing in the first window, and ``trim_error`` rises on edge 67 with the code back at 16, where a plain count of zero would have cleared no bit and left code 31.

The read wait of 2 cycles after each gate covers the gate's synchroniser for a ring down to 15 MHz. Since the count is the number of ring edges in a 4 us window, a count N means a frequency between (N - 1)/4 and (N + 1)/4 MHz.

Steps
~~~~~

1. Apply the supply (1.8 V) with ``rst_n`` low and ``en`` high, and let it reach its final value. Keep ``rx_in`` free of any signal for the whole search. ``sample_clk`` may run or stay low.
2. Start the 10 MHz reference on ``ref_clk``, and keep it running to the end of the search.
3. Release ``rst_n``. The logic leaves reset on the second ``ref_clk`` rising edge after that, with the code at 16.
4. Raise ``test_mode`` at least 2 reference cycles after ``rst_n`` rises. Our testbenches have the supply at its final value at 0.2 us, release ``rst_n`` at 0.4 us and raise ``test_mode`` at 0.6 us, so the first gate opens near 3.05 us. The searches at the three CI corners met ``trim_freq`` with this timing. These are the least times we have run.
5. Wait at least 244 reference cycles (24.4 us) with ``test_mode`` high, then wait for ``trim_done`` to be high. It will be high by 288 cycles (28.8 us) after ``test_mode`` rose. If ``trim_error`` is high, or ``trim_done`` is still low then, the search did not run, and the part fails. Do not lower ``test_mode`` before ``trim_done`` is high, because that stops the search on a partial code.
6. Read ``trim[4:0]`` and ``count[8:0]``. Both hold until the next reset or search, also after ``test_mode`` falls.
7. Check the count against the pass window below.
8. Lower ``test_mode``. The code stays on ``trim``.
9. Store ``trim[4:0]`` in the SoC's non-volatile storage for the boot procedure.

Pass window
~~~~~~~~~~~

The specification's window is 50 MHz +/- 3 %, 48.5 to 51.5 MHz. With the one-count uncertainty above, a count from 195 to 205 keeps the frequency inside it. A search that keeps any trial reports at most 200, so a normal part reads 195 to 200.

.. list-table::
   :header-rows: 1

   * - ``trim_done``
     - ``count``
     - ``trim``
     - Verdict
   * - high
     - 195 to 200
     - any
     - pass, store ``trim``
   * - high
     - 201 to 205
     - 0
     - pass, store ``trim`` (the ring is at or just above 50 MHz at its lowest code)
   * - high
     - under 195
     - usually 31
     - fail, the ring is too slow for the trim's reach
   * - high
     - over 205
     - 0
     - fail, the ring is too fast for the trim's reach
   * - low, with ``trim_error`` high
     -
     - 16
     - fail, the ring did not run or ``en`` fell during the search
   * - low after 288 cycles
     -
     -
     - fail, no search

For example, the CI run's trim search at tt ended on code 14 at 50.02 MHz, which a tester would read as a count of 199 or 200.

The count is taken at the tester's supply and temperature. The testbenches search at each corner's own supply and temperature. A code trimmed at 27 C moved the frequency by up to -5.79 % between -20 and 85 C at tt (``trim_drift``, reported), -2.79 % at ss_cold and -7.09 % at ff_hot (``runs/drift.md``, runs of 2026-12-21), and reception across temperature with a code trimmed at 27 C has not been run.

Boot procedure
--------------

At power-up the code is 16, which is not a trimmed code. The SoC must load the stored code at every boot, and the load is synchronous to ``ref_clk``, so the reference must be running until the load is done.

1. Apply the supply with ``rst_n`` low, and keep ``test_mode`` low. ``en`` may be high or low, since the load does not need the ring.
2. Run ``ref_clk`` at any frequency from 1 to 10 MHz.
3. Release ``rst_n``, and wait at least 2 ``ref_clk`` cycles.
4. Drive the stored code on ``code_in[4:0]``, then hold ``code_load`` high for at least 3 ``ref_clk`` cycles, with ``code_in`` steady until ``code_load`` has fallen. ``code_load`` and ``code_in`` are sampled without a synchroniser, so they should come from logic clocked by ``ref_clk`` (the flow times them with 20 ns of input delay at 10 MHz). Holding ``code_load`` for several cycles also makes the last sample a clean one.
5. ``ref_clk`` may stop once ``code_load`` has fallen. The code holds without it.
6. Raise ``en``, and start receiving 2 us later. At tt a code change settles within 200 ns (``runs/sweep_settle.md``), and the ring needs about 2 us after the supply ramp or after ``en`` rises.

From then on the SoC can lower ``en`` between receptions. The code holds in ``hunil_trim`` through standby, and each reception starts 2 us after ``en`` rises again.

Any later reset returns the code to 16, so the load must be repeated after every ``rst_n`` pulse. ``code_load`` is ignored while ``test_mode`` is high.

The boot load was run in the logic bench in Icarus only, at 10 MHz, with ``code_in`` = 5'b00101 and ``code_load`` held for 300 ns, 400 ns after reset release, and no output unknown after it. On transistors the held bench boots with the code driven straight onto ``trim4`` to ``trim0`` by buffers, without the logic, and receives from 3 us.

Known limits
------------

- At the crossings of passives against transistors, and at ss, 85 C, 1.62 V and ff, -20 C, 1.98 V, the nominal part reaches 50 MHz with 1.5 to 2.5 sigma of the ring's mismatch in reserve, against three sigma at the CI corners (crossings run). No sampled run was made there.
- The stretch row at 1 mV is missed at ff_hot, with 3 bit errors (0 at tt and ss_cold, CI run of commit adcc0a7).
- A 13.56 MHz tone from another transmitter is rejected up to 18 dB over the 60 MHz tone at ``rx_in`` at tt (``runs/blocker_13.md``). A 100 MHz tone is not: it must stay 8 dB under the wanted tone (``runs/blocker_100.md``), because the limiter's high-pass sections pass it and the regenerator squares whatever dominates the zero crossings.
- The drawn comparator has +0.3 to +0.6 mV of systematic offset that its schematic lacks (``runs/comparator_range.md``). This is within the margin of the 20 mV bit-level rows.
- The noise in the rx rows and in the model's bit error rate is an estimate.
