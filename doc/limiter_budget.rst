Limiter budget
==============

``hunil_limiter`` is five inverter stages in a chain. Each stage sits behind its own first-order high-pass section, a MIM capacitor in series with the gate and a ``res_high_po`` resistor from the gate to the stage's bias node. The bias node is the stage's output low-pass filtered by a second resistor and an lvt MOS capacitor, so each section resistor ends on its own stage's trip point and no bias node is shared. Each stage drives a diode-connected inverter as its load, which sets the gain by a ratio of like devices and keeps the output resistance well under the next section's resistor. Each section acts before its own stage, so a blocker is taken down stage by stage before it can clip a later stage and put its third harmonic (40.68 MHz) in band.

Stages
------

Every stage uses lvt devices at L = 0.35 um with a 7:3 PFET to NFET width ratio. Stage 1 is wider for noise and sits on its own rail (``rail1``, header W = 3 um, about 18 pF of NMOS capacitance). Stages 2 to 5 each have a W = 8 um header. Power-down is as before: ``en`` low opens every header and holds every stage output at ``vss``, and each bias node follows its output down.

.. list-table::
   :header-rows: 1

   * - Stage
     - Input pair (W, um)
     - Load inverter (W, L, um)
     - Gain at 40 MHz, tt / ss_cold / ff_hot
     - Current, tt / ss_cold / ff_hot
   * - 1
     - 2 / 4.67
     - 0.42 / 1, L = 1.5
     - 17.0 / 16.9 / 15.8 dB
     - 79 / 32 / 135 uA
   * - 2 to 5
     - 1.5 / 3.5
     - 0.42 / 1, L = 1
     - 14.5 / 14.9 / 13.3 dB (stage 3)
     - 79 / 31 / 136 uA each

Stage 1 draws the same current as the others although it is wider, because its rail sits 0.15 V under the supply at tt. The stage gain rises by about 0.5 dB (stages 2 to 5) and 1.2 dB (stage 1) from 40 MHz down to 13.56 MHz, which costs some rejection. The stage poles sit between 250 and 450 MHz.

Sections
--------

The corner of a section alone is 1/(2 pi R C). In the circuit, the next gate's capacitance and the driving stage's output resistance add about a third to the time constant of sections 2 to 5, and the effective corner is lower. The effective corners below are fitted to the section's response between 13.56 and 40 MHz.

.. list-table::
   :header-rows: 1

   * - Section
     - C (MIM)
     - R (``res_high_po``, W = 0.35 um)
     - Corner of R and C alone, tt / ss_cold / ff_hot
     - Effective corner, tt / ss_cold / ff_hot
   * - 1 (``XCIN``, ``XRS1``)
     - 1.58 pF (28 x 28 um)
     - 5.9 kOhm (L = 5 um)
     - 16.9 / 13.9 / 21.0 MHz
     - 18.0 / 15.0 / 22.2 MHz
   * - 2 (``XC12``, ``XRS2``)
     - 150 fF (8.5 x 8.5 um)
     - 30.8 kOhm (L = 30 um)
     - 34.5 / 28.1 / 43.5 MHz
     - 29.6 / 23.7 / 37.4 MHz
   * - 3 to 5 (``XC23`` to ``XC45``, ``XRS3`` to ``XRS5``)
     - 76 fF (6 x 6 um)
     - 60.7 kOhm (L = 60 um)
     - 34.7 / 28.0 / 44.1 MHz
     - 26.1 / 21.5 / 33.1 MHz

Section 1 sees the body channel's few hundred ohms, so its resistor can be low, which keeps its noise under that of stage 1. Section 2 has half the resistance of the later sections at the same RC, because its noise is referred to the input through stage 1 alone.

Each bias servo is ``XRB`` (``res_high_po``, 80 kOhm, and 100 kOhm on stage 1) into ``XCB`` (lvt NMOS, 20 x 20 um, about 3 pF, and twice that on stage 1). Its loop crosses near 1.5 MHz on stage 1 and near 4 MHz on the others, well under 13.56 MHz.

Budget at each corner
---------------------

Adding up the stage gains and section losses above gives the following estimate. The stage gains and section responses come from the limiter bench's loads, read at the internal nodes on a copy of the bench run in plain ngspice.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage gains at 40 MHz
     - Section losses at 40 MHz
     - In-band gain estimate
     - Gain at 13.56 MHz estimate
     - Rejection estimate
   * - tt
     - 75.0 dB
     - 14.1 dB
     - 60.9 dB
     - 39.6 dB
     - 21.3 dB
   * - ss_cold
     - 76.6 dB
     - 10.9 dB
     - 65.7 dB
     - 50.4 dB
     - 15.3 dB
   * - ff_hot
     - 69.1 dB
     - 18.4 dB
     - 50.7 dB
     - 23.7 dB
     - 27.0 dB

The limiter draws 396 uA at tt (0.71 mW), 157 uA at ss_cold and 679 uA at ff_hot.

Measured
--------

The last stage's load is at L = 3 um in the present netlist (commit 1ef37a5), so that ``lim`` swings closer to the rails (``doc/design_notes.rst``, Diode loads short of the rails). With it, ``signoff sim signoff/hunil.toml BENCH --corner CORNER`` reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - ``gain_db``, lowest from 40 to 60 MHz
     - 65.1 dB
     - 69.6 dB
     - 54.7 dB
     - ``limiter``
   * - ``gain_13_db``
     - 44.0 dB
     - 54.9 dB
     - 27.6 dB
     - ``limiter``
   * - ``rejection_db``
     - 21.2 dB
     - 14.7 dB
     - 27.1 dB
     - ``limiter``
   * - ``phase_margin_deg``, worst stage
     - 81.3 deg
     - 77.1 deg
     - 86.2 deg
     - ``stability``
   * - ``rail_loop_db``
     - -18.3 dB
     - -12.2 dB
     - -16.1 dB
     - ``stability``
   * - ``half_range_mhz``, ring lock
     - not run
     - 17.3 MHz
     - 15.7 MHz
     - ``lock``
   * - ``standby_ua``, whole receiver
     - 0.0059 uA
     - 0.0022 uA
     - 1.09 uA
     - ``standby``
   * - ``active_ua``, whole receiver
     - 659.9 uA
     - 326.9 uA
     - 1057 uA
     - ``standby``

The figures below, and the receiver runs after them, are those of commit 5832e3a, with the last load at L = 1 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - ``gain_db``, lowest from 40 to 60 MHz
     - 61.3 dB
     - 66.2 dB
     - 51.0 dB
     - ``limiter``
   * - ``gain_13_db``
     - 39.6 dB
     - 50.5 dB
     - 23.7 dB
     - ``limiter``
   * - ``rejection_db``
     - 21.7 dB
     - 15.7 dB
     - 27.3 dB
     - ``limiter``
   * - ``phase_margin_deg``, worst stage
     - 88.3 deg
     - 86.1 deg
     - 91.2 deg
     - ``stability``
   * - ``rail_loop_db``
     - -22.3 dB
     - -17.2 dB
     - -18.0 dB
     - ``stability``
   * - ``standby_ua``, whole receiver
     - 0.0059 uA
     - 0.0022 uA
     - 1.09 uA
     - ``standby``
   * - ``mid_nodes``
     - 0
     - 0
     - 0
     - ``standby``
   * - ``active_ua``, whole receiver
     - 663.6 uA
     - 327.8 uA
     - 1064 uA
     - ``standby``
   * - ``limiter_noise_nv``
     - 8.5 nV/rtHz
     - 8.2 nV/rtHz
     - 10.3 nV/rtHz
     - ``noise``

Each figure comes from ``signoff sim signoff/hunil.toml BENCH --corner CORNER`` on commit 5832e3a, which holds the same devices as the present netlist. The limiter's own standby current is under 1 nA at every corner. The 1.09 uA at ff_hot comes from the phase detector (0.72 uA), the ring (0.19 uA) and the regenerator (0.17 uA). The receiver draws 663.6 uA at tt, or 1.19 mW against the 2.0 mW budget.

The input-referred noise at ff_hot is 10.3 nV/rtHz against the 7.6 nV/rtHz recorded for the three-stage limiter, and the receive decks now apply that worst value (``benches/input_noise.spice``).

Receiver
--------

``signoff sim signoff/hunil.toml rx --corner tt --samples 0`` on commit 5832e3a, with the input noise already at 10.3 nV/rtHz:

.. list-table::
   :header-rows: 1

   * - Case
     - Bit errors
     - Searched code
     - Power
     - Larger tone at ``rx_in``
   * - 5 mV
     - 0 of 32
     - 14
     - 1.132 mW
     - 4.86 mV
   * - 1 mV (``vin_mv=1``)
     - 0 of 32
     - 14
     - 1.166 mW
     - 0.98 mV
   * - 5 mV at 1.62 V
     - 0 of 32
     - 16
     - 0.761 mW (152.2 pJ a bit)
     - 4.86 mV

At 5 mV the bit-centre levels are 97.6 mV (lowest 60 MHz bit) and -102.5 mV (highest 40 MHz bit), and the 1 mV case reads 168.8 and -175.6 mV.

The same command at ss_cold and ff_hot (``--corner ss_cold,ff_hot``) gives:

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold
     - ff_hot
   * - 5 mV, bit errors
     - 0 (code 22)
     - 0 (code 12)
   * - 1 mV, bit errors
     - 0
     - 5
   * - 5 mV at 1.62 V, bit errors
     - 0
     - 0 (199.7 pJ a bit)
   * - power at 5 mV
     - 0.583 mW
     - 1.988 mW

Every wake-up case reads 0 bit errors. The 1 mV case at ff_hot is the one miss. There the bench prints centre values from -0.695 to +0.762 V, and the highest 40 MHz bit-centre level reads +76.6 mV. Its cause was not traced. The limiter's current at ff_hot (679 uA) raises the receiver's power there from the 1.154 mW recorded for the three-stage limiter to 1.988 mW.
