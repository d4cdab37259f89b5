Decision path layout
====================

The phase detector, the filter and the comparator are drawn by one Magic script, ``layout/decision_path.tcl``. Every device comes from the PDK's own generators in ``sky130A.tcl``, and the script adds only straight wires, vias, the wells of the PFET rows and the port labels. ``make layout`` writes ``build/layout/{cell}.gds``, and ``signoff/decision_path.toml`` checks DRC and LVS and holds the drawn comparator to its offset row.

How the cells are built
-----------------------

Each transistor is one generator cell with a single finger and its own guard ring, which is the tap of its well or of the substrate. Neighbours in a row share the side of the ring between them, so a row is one continuous tap. All gates of a row face one wiring channel. The gate is picked up on metal1 from its contact on the channel side, and the drain and source on metal2 from vias at the far end of their strips, where they cannot meet the gate contact. Each ring is tapped at its corner on the channel side. In the channel every net runs on a metal3 track, and nets that do not overlap in x share a track. Where a net is needed in two channels, a metal4 strap at the left edge joins its tracks.

The cell is flattened before it is written. Two rings of unequal height share a side, and only in a flat cell does Magic cut a single row of contacts along that side (see the design notes).

Phase detector
--------------

The twelve PFETs and ten NFETs stand in one row, PFETs on the left, with the channel above. The ref flop and its buffer are on the left of each group and the vco flop mirrors it on the right, with the reset gate in the middle. The buffers' 8 um PFETs are the two tall devices in the PFET row, and they set the cell's height.

Filter
------

One high-po generator cell holds both resistors, each split into two series halves of 31.5 um (w = 0.69 um). The halves are interleaved as up, dn, dn, up, so both resistors have the same centroid. The dn capacitor sits on the left and the up capacitor on the right, each a 14 um x 14 um MIM with its top plate on the filtered output. LVS merges the series halves back into the schematic's 63 um resistors.

Comparator
----------

The input pair is eight units of w = 3 um, l = 1 um, four for each input (12 um2 a side, as in the schematic), in two rows with a dummy at each end:

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - upper (faces the main channel)
     - dummy, A, B, B, A, dummy
   * - lower (faces its own channel)
     - dummy, B, A, A, B, dummy

A is an ``inp`` unit (drain ``pre_n``) and B an ``inn`` unit (drain ``pre_p``). Every unit has its drain on the left. The dummies have gate, drain and source on ``vdd`` and are dropped by LVS. The lower row's nets reach the main channel over six metal4 straps. The tail, latch, set-reset and output PFETs follow the upper row, and the NFETs, loads first, stand at the right.

The clock runs on a track of its own at the outer edge of the main channel, above every other net. Packed with the rest, it lay between ``node_a`` and ``pre_p`` and coupled over 3 fF into each of them but only 0.1 to 0.2 fF into ``node_b`` and ``pre_n``, which shifted the drawn comparator's offset by about -1.7 mV. It now couples less than 0.3 fF into each of the four nets. Its place in the packing is kept empty, so every other track keeps the neighbours it had. A repacked channel put ``set_n`` there and unbalanced the latch instead (see the design notes).

The estimated wire loads ``cwire_prep`` and ``cwire_pren`` were taken out of the schematic, because extraction now gives the real ones and an ideal capacitor fails LVS.

Results
-------

From ``signoff run -j 2 signoff/decision_path.toml``:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - DRC (KLayout and Magic)
     - LVS
   * - hunil_phase_detector
     - 36.9 um x 18.6 um
     - 685 um2
     - no violation
     - match
   * - hunil_filter
     - 54.6 um x 39.6 um
     - 2162 um2
     - no violation
     - match
   * - hunil_comparator
     - 73.3 um x 24.2 um
     - 1776 um2
     - no violation
     - match

The extracted cells were simulated at tt, with the bias still a schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, tt
     - Command
   * - ``comparator_offset``: sigma of 30 samples
     - at most 4 mV
     - 2.77 mV
     - ``signoff run -j 2 signoff/decision_path.toml``
   * - ``pd_gain``: detector and filter against VDD x 2.9/25
     - at most 5 %
     - 3.61 %
     - ``signoff sim -j 2 signoff/hunil.toml pd_filter --corner tt``

Extraction adds about 25 fF from each filter output to ``vss``, about 6 % of the MIM capacitor, which lengthens tau by the same amount. The same sigma of 2.77 mV came out of ``signoff/hunil.toml`` (``signoff sim signoff/hunil.toml comparator --corner tt --samples 30 -j 2``). That configuration is of kind models, which simulates the bias from its schematic and only notes it. A one-row configuration with the same cells and the ``pd_gain`` row at tt passed that way. Antenna rules are not run by the sign-off. Parasitics are capacitance only (``parasitics = "c"``).

The comparator bench still takes its tail current from the bias schematic, because the bias is not drawn. It comes in through ``[spice] include`` in ``signoff/decision_path.toml``. Listing the bias as a cell with ``layout = ""`` would make the sign-off run the whole row on schematics.

Pictures
--------

``layout/render.py`` draws ``doc/layout_{cell}.png`` from the built GDS with KLayout's layer colours from the PDK.

.. image:: layout_hunil_phase_detector.png
.. image:: layout_hunil_filter.png
.. image:: layout_hunil_comparator.png
