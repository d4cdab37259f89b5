Bias and the ring's reference
=============================

``hunil_bias`` gives the ring its starving current on ``nbias`` and the comparator its tail on ``pbias``. The ring's current is the sum of three terms, pulled out of one lvt PMOS diode (``sum``) and copied one to one into the unit diode on ``nbias``:

.. list-table::
   :header-rows: 1

   * - Term
     - Devices
     - Share at tt
     - How it moves
   * - Vgs/R, three copies of the loop device
     - ``XM1a`` to ``XM1c`` on ``gate``
     - 6.2 uA
     - flat in VDD, falls when hot, follows the resistor
   * - (VDD - Vgs)/R, the supply branch, copied 1.5 times
     - ``XRA``, ``XMA``, ``XMA2``
     - 8.8 uA
     - about as VDD^1.4, flat in temperature, follows the resistor
   * - a long PFET on the full supply
     - ``XMV`` (W = 5 um, L = 20 um) into ``XMVD``, copied by ``XMVC``
     - 4.8 uA
     - about as (VDD - Vt)^2, rises when hot at 1.62 V, higher at ff, no resistor

Each share is the fall of the ``nbias`` current when that term's copy is removed (``bias_current`` on a copy of the cell), out of 20.1 uA in all.

The Vgs-referenced loop (``XM1``, ``XM2``, ``XMP1``, ``XMP2``, ``XRB``) and its start-up are the same as before, and only the loop sets ``gate``. The supply PFET needs no start-up because its gate sits at ``vss`` while the bias runs. The comparator's tail has its own sink on ``gate`` (``XMTP``, W = 68 um, L = 1 um), so ``pbias`` carries Vgs/R alone and no longer follows the ring's weights. It gives 15.7 uA at ss_cold as before, and one short device puts 68 um2 of gate on the loop node, where seven copies of ``XM1`` would have put 112 um2.

At tt the bias draws 74.7 uA from the supply (71.2 uA before), and ``nbias`` carries 20.1 uA.

The ring at a fixed current
---------------------------

The ring's loads are MOS capacitors, so a current that follows the resistor corner moves the ring by that corner. To see what the ring needs, bench ``ring_current`` drives an ideal 20 uA into a copy of the ``nbias`` diode and times codes 0 and 31, then repeats at 26 uA for the slope (``signoff sim benches/crossings.toml ring_current --corner ... --samples 0``). The ideal source lives only in that bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0) at 20 uA (MHz)
     - f(31) at 20 uA (MHz)
     - f(31)/f(0)
     - exponent of f(0) on I
   * - tt
     - 39.39
     - 62.27
     - 1.581
     - 1.08
   * - ss_cold
     - 48.36
     - 70.77
     - 1.463
     - 0.91
   * - ff_hot
     - 29.68
     - 49.22
     - 1.658
     - 1.16
   * - ff, 85 C, 1.62 V, passives low
     - 40.80
     - 66.72
     - 1.635
     - 1.11
   * - ss, -20 C, 1.98 V, passives high
     - 37.11
     - 56.76
     - 1.530
     - 1.05
   * - ss, -20 C, 1.62 V, passives low
     - 48.11
     - 70.75
     - 1.471
     - 0.91
   * - ff, 85 C, 1.98 V, passives high
     - 29.67
     - 49.22
     - 1.659
     - 1.16
   * - ss, 85 C, 1.62 V, passives high
     - 45.85
     - 69.03
     - 1.506
     - 0.97
   * - ff, -20 C, 1.98 V, passives low
     - 32.63
     - 53.05
     - 1.626
     - 1.11

At a fixed current the ring runs 1.30 (ss, -20 C) to 1.37 (ff, 85 C) times faster at 1.62 V than at 1.98 V, because its swing and its MOS loads' charge grow with the supply. It runs 1.12 to 1.14 times faster at ss than at ff, and 1.05 (ss, 1.62 V) to 1.10 (ff, 1.98 V) times faster at -20 C than at 85 C. The passives move it by at most 0.5 %.

Budget
------

For each corner we ask which currents put code 0 at most 48.5 MHz and code 31 at least 51.5 MHz with three sigma of the ring's mismatch (2.49 % a code, a factor of 1.075) kept at both ends, and an average step of at most 1.0 / 1.14 MHz, since the largest step under mismatch is about 1.14 times the average. With f taken as a power of I from the two currents above:

.. list-table::
   :header-rows: 1

   * - Corner
     - least current (uA)
     - greatest current (uA)
     - ratio
     - old bias (uA)
     - new bias (uA)
   * - tt
     - 17.7
     - 22.7
     - 1.28
     - 20.3
     - 20.1
   * - ss_cold
     - 14.7
     - 18.5
     - 1.26
     - 16.3
     - 14.8
   * - ff_hot
     - 22.3
     - 28.7
     - 1.29
     - 24.9
     - 26.3
   * - ff, 85 C, 1.62 V, passives low
     - 16.5
     - 21.3 (step)
     - 1.29
     - 20.5
     - 18.8
   * - ss, -20 C, 1.98 V, passives high
     - 19.5
     - 24.1
     - 1.24
     - 20.3
     - 22.4
   * - ss, -20 C, 1.62 V, passives low
     - 14.7
     - 18.6
     - 1.27
     - 21.8
     - 18.9
   * - ff, 85 C, 1.98 V, passives high
     - 22.3
     - 28.7
     - 1.29
     - 18.8
     - 21.7
   * - ss, 85 C, 1.62 V, passives high
     - 15.2
     - 19.7
     - 1.29
     - 15.8
     - 14.9
   * - ff, -20 C, 1.98 V, passives low
     - 20.8
     - 26.8
     - 1.28
     - 26.5
     - 27.6

So the reference must follow the ring, not a resistor. Taking the middle of each window, it must grow about 1.31 to 1.35 times from 1.62 V to 1.98 V, be 1.08 to 1.09 times higher at ff than at ss, 1.05 to 1.07 times higher at 85 C than at -20 C, and not move with the passives. Each window is only 1.24 to 1.29 wide, so what is left of the reference's own error and the bias's mismatch must stay within about +/-11 % of that middle at every corner. The resistor's corner (+14 %, -15 %) alone uses more than that, which is why the old bias, 2 (VDD + Vgs) / R, fell outside at both passive crossings.

No single term we tried fits. ``benches/reference_terms.spice`` prints each candidate on its own at the nine corners (``signoff sim benches/crossings.toml reference_terms``). A term with a resistor follows its corner. The terms without one grow too steeply with VDD: from 1.62 V to 1.98 V at ss and -20 C the ring wants a power of about 1.35, while a long PFET on the supply gives 4.7 (2.6 as lvt) and a PFET and NFET diode stack 5.5. A triode NFET in place of the resistor gives 1.8, but it loses 38 % from -20 C to 85 C where the ring wants 5 % more. A Vgs/R term from a regular diode near its zero-TC point (about 1.1 V) would have the right temperature slope, but the loop cannot hold that Vgs under its follower at 1.62 V. The sum above keeps the resistor in two of its three terms, with the flat Vgs/R term and the steep supply PFET averaging to a supply slope near the ring's. Its weights were chosen from these figures against the windows, then set with the reach deck at all nine corners.

The result meets the windows at tt, ss_cold, ff_hot and the two supply crossings, and misses the three-sigma window by 1.6 to 3 % of current at the passive and trim crossings (ss with passives low and ff with passives high, ss hot at 1.62 V and ff cold at 1.98 V). There the nominal part still reaches with 1.5 to 2.5 sigma of the ring's mismatch to spare. The mismatch rows run only at ss_cold and ff_hot, where the nominal margin is 2.5 sigma and more, and the ten samples at ss_cold put code 31 at 52.8 MHz or higher. The power-down devices shifted the kit's mismatch draws from one device to the next, so these ten samples are other parts than before (53.0 MHz or higher then). The old circuit with inert copies of the new devices gives the same figures to within 0.04 %, so the change is in the draws and not in the circuit.

Results
-------

Figures of the reach, sweep and trim decks at the nine corners, ``signoff sim benches/crossings.toml BENCH --corner ... --samples 0``:

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0) (MHz)
     - f(31) (MHz)
     - largest step (MHz)
     - code
     - trimmed (MHz)
   * - tt
     - 39.69
     - 62.70
     - 0.753
     - 14
     - 50.02
   * - ss_cold
     - 36.20
     - 54.84
     - 0.767
     - 23
     - 50.06
   * - ff_hot
     - 40.66
     - 65.66
     - 0.835
     - 11
     - 49.33
   * - ff, 85 C, 1.62 V, passives low
     - 38.04
     - 62.69
     - 0.811
     - 15
     - 49.85
   * - ss, -20 C, 1.98 V, passives high
     - 41.78
     - 63.25
     - 0.741
     - 12
     - 50.09
   * - ss, -20 C, 1.62 V, passives low
     - 45.62
     - 67.50
     - 0.723
     - 6
     - 49.95
   * - ff, 85 C, 1.98 V, passives high
     - 32.61
     - 53.65
     - 0.700
     - 26
     - 50.16
   * - ss, 85 C, 1.62 V, passives high
     - 34.07
     - 53.53
     - 0.652
     - 25
     - 49.81
   * - ff, -20 C, 1.98 V, passives low
     - 46.72
     - 73.95
     - 0.902
     - 3
     - 49.28

A code trimmed at 27 C now drifts by -5.7 % at tt (-7.6 % before), -2.8 % at ss_cold and -7.1 % at ff_hot (bench ``drift``).

Power-down
----------

``en`` powers the receiver down (1.8 V CMOS from the SoC's always-on domain, high to receive). With ``en`` low every path from ``vdd`` in the bias is open, not only the loop. Holding the loop off alone would leave the supply branch and the supply PFET running, and ``XMA2`` and ``XMVC`` would keep ``sum`` low, so ``XMS1`` would drive a clamped ``nbias``.

.. list-table::
   :header-rows: 1

   * - Path
     - Opened by
     - Standby level
   * - Vgs-referenced loop
     - ``XOFF_LOOP``, ``XOFF_MIRROR``
     - ``loop`` and ``gate`` at ``vss``, ``mirror`` at ``vdd``
   * - start-up
     - ``XMSU`` gate on ``en_b``, ``XOFF_DET``
     - ``det`` at ``vss``
   * - supply branch
     - ``XSW_A`` in series below ``XRA``, ``XOFF_DROP``
     - ``drop`` at ``vss``
   * - supply PFET
     - ``XMV`` gate on ``en_b``, ``XOFF_VTERM``
     - ``vterm`` at ``vss``
   * - sum
     - ``XOFF_SUM``
     - ``vdd``
   * - ring reference
     - ``XOFF_NBIAS``
     - ``nbias`` at ``vss``, so the ring's reference and starving devices are off
   * - comparator tail
     - ``XOFF_PBIAS``
     - ``pbias`` at ``vdd``, so the preamp's tail is off

Three inverters in the cell make ``en_b``, ``en_buf`` and ``clamp`` from ``en``, so the clamps act in a fixed order. When ``en`` falls, ``en_b`` cuts the loop, the start-up and the supply PFET and holds ``drop`` and ``vterm`` at ``vss``. ``en_buf`` then opens the supply branch and pulls ``sum``, ``mirror`` and ``pbias`` to ``vdd``, and ``clamp`` pulls ``nbias`` to ``vss`` last, once ``sum`` is being pulled up. When ``en`` rises the order is reversed. ``det`` then charges through ``XMSU`` and kicks the loop as it does after a supply ramp.

The switches hardly touch the reference. ``XSW_A`` takes 0.064 % of the branch voltage at tt, 0.104 % at ss_cold and 0.063 % at ff_hot, and the ``nbias`` current moves by -0.03 % (tt and ff_hot) and -0.05 % (ss_cold) in bench ``bias_current``, so the weights stay as they are. The loop's phase margin moves by under 0.01 degree at every corner, and the start-up error stays under 0.02 %. A minimum-length PFET leaks about 44 nA per um of width at ff_hot, which is why the switch is an NFET below the resistor and the small PFETs use L = 0.5 um.

Bench ``bias_enable`` holds the bias with its real loads (the limiter at rest, the regenerator, the ring at code 0 and the comparator). It ramps the supply, drops ``en`` at 10 us through a gate and a 2 kOhm wire, holds it low for 50 us and raises it again. The currents come from the transient on the bias's own supply pin (``signoff sim signoff/hunil.toml bias_enable --corner ...``). The wake-up time is the last moment the ``nbias`` copy, averaged over 100 ns to remove the ring's ripple, is more than 0.5 % away from its running value.

.. list-table::
   :header-rows: 1

   * - Corner
     - running (uA)
     - standby, 2 us after ``en`` falls (nA)
     - standby, 50 us after (nA)
     - wake-up to 0.5 % (ns)
   * - tt
     - 74.6
     - 0.133
     - 0.122
     - 600
   * - ss_cold
     - 56.6
     - 0.039
     - 0.027
     - 760
   * - ff_hot
     - 95.0
     - 9.13
     - 9.12
     - 520

In standby every internal node is within 0.1 mV of its rail at all three corners. Single devices at their standby voltages put most of the ff_hot figure in the subthreshold leakage of the lvt devices that see the full supply (``XMS1``, ``XMP1``, ``XMTP`` and the sinks on ``sum``). Most of the wake-up time is the start-up. The loop capacitor charges for 0.3 to 0.5 us and the current overshoots by about 10 % before it settles.
