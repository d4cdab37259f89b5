Chip-level model
================

The model in ``model/hunil_rx_model.sv`` is a real-number description of the receiver that runs in Icarus. It
follows the ring's phase against the injected tone in time with the general injection-locking equation

.. code-block:: text

   d(theta)/dt = (f0 - f_tone) - c K sin(2 pi theta) / (1 + K cos(2 pi theta))

where theta is in cycles, f0 is the free-running frequency of the trim code, c is w0 / 2Q expressed in Hz and K is
the injection strength at the tone's present amplitude. Each side of f0 has its own c and K. We integrate it with
a fixed step (classical Runge-Kutta), so a tone change, a phase step, a slip or a loss of lock at low input comes
out of the same equation. Adler's relation is its limit for small K.

The tone's rising and falling crossings and the ring's make the edges of ``ref`` and ``vco``. They drive the
phase detector as a state machine: ``up`` is set by a ``ref`` edge and ``dn`` by a ring edge, ``dn`` is cleared a
reset width after both are high and ``up`` a skew later, and each is also cleared while its own clock is low. The
skew is the detector's own offset in time. It adds the same area to every cycle, so its share of the filter's
level grows with the tone (about 3 mV at 40 MHz and 5 mV at 60 MHz at tt). Each output drives a first-order RC
section, and a comparator with its offset and noise decides on the sampling edge. The bit-centre level is the
50 ns average of ``up_f - dn_f`` around that edge, as in the transistor decks.

Noise
-----

The limiter's input-referred noise is an estimate from ``.noise`` with the channel as its source. The model draws
it as a seeded Gaussian at the pin, held for 4 ns like the rx deck's ``trrandom`` source, splits it into the
tone's in-phase and quadrature parts and applies them as a phase and an amplitude of the tone. The comparator's
input-referred noise is the preamp's ``.noise`` estimate, drawn once a decision. Both are estimates, and so are
the bit error rates that depend on them.

Parameters
----------

The model bench (``benches/model.py``) makes every parameter from block runs at the corner it is given, then
runs the model and the transistors on the same stimulus.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - ``ring_freq`` for codes 0 to 31
     - the sweep deck with a 280 ns dwell a code; the model's search picks the code from it as the logic does
   * - ``injection``: K above and below f0, each at the pin level of its own segment, and the edge offset
     - one run of tone segments at f0 - 7 MHz, f0 and f0 + 7 MHz, at 1, 2, 5, 10 and 50 mV at the source (pin
       levels measured), and at f0 +/- 13 MHz at 5 mV, never at 40 or 60 MHz. A side's locked phase is its
       change of delay against f0 times its tone, timed on the limiter's output and on the ring's first node at
       the output buffer's trip level. The edge offset is the delay from ``ref`` to ``vco_out`` at f0, with the
       buffered edges' part averaged over the level's three segments
   * - ``lock_coupling`` (c above and below f0)
     - at 5 mV, from the locked phases 7 and 13 MHz off f0 on that side, each held at its own pin level
   * - ``ref_duty``, ``vco_duty``
     - the same runs at 5 mV
   * - ``pd_level``, ``pd_skew``, ``pd_reset``, ``filter_tau``
     - the drawn detector and filter at 50 MHz, ``ref`` 2 and 4 ns ahead of the ring and 2 and 4 ns behind it:
       the level from the change of the average between 2 and 4 ns on each side, the skew with ``ref`` leading
       (used above f0) and with the ring leading (used below f0) from the averages at 2 ns, the width of the
       lagging ``dn`` pulse, and the 63 % time of a step through the detector's own buffer
   * - ``comparator_offset``
     - the comparator deck at the corner, no mismatch
   * - ``comparator_noise``, ``input_noise``
     - the noise deck (estimates)
   * - ``tone_ratio``
     - ``.ac`` of the channel into the receiver at 40 and 60 MHz

The ring does not pull in the same way on both sides of f0, and on neither side does its phase follow the
general equation with a positive K. The phase grows faster than Adler's sine as the tone moves away, so the two
phases of a side give a negative K (-0.61 above and -0.70 below at tt). We keep the equation and let K take either
sign. A negative K bends the phase up toward an edge of lock below 90 degrees.

Below f0 the ring's phase is nearly linear out to about 11 MHz and then bends sharply. At ss_cold on code 22 it
is 8.8, 12.0, 15.2, 17.0, 18.9, 25.1 and 37.8 degrees 5, 7, 9, 10, 11, 13 and 15 MHz below f0
(``runs/model.md``). One K cannot follow that bend, so the fitted points decide where the equation is right. A trimmed part's tones sit 8.5 to
11.5 MHz from f0, and the fit takes its two points on either side of that band, at 7 and 13 MHz. At the 40 MHz
tone (9.5 MHz below f0) the equation then reads 17.0 degrees against the ring's 16.2, where points at 5 and
15 MHz gave 18.0. The price is the lock range: the half-range that the fit gives (16.1 MHz above f0 and 16.3 MHz
below at tt) says little about the ring's real edge of lock, so the model can lose lock sooner than the ring far
from f0.

The detector's skew depends on which input leads. At ss_cold it is 38 ps with ``ref`` leading and 63 ps with the
ring leading. In the receiver the ring's own edge adds to it when the ring leads: there the ``dn`` flop fires
about 50 ps later after ``vco_out`` at 40 MHz than at 60 MHz, which the detector run with its bench edges does
not see (``runs/model.md``). That part is left out of the model, because it can only be measured on the
receiver's own detector outputs, the figure the model is compared on.

The channel does not pass the tones equally. For 5 mV at the source the pin sees 4.52 mV at 35 MHz, 4.75 mV at
45 MHz, 4.89 mV at 55 MHz and 4.97 mV at 65 MHz (tt), and 4.67 and 4.95 mV at 40 and 60 MHz. Each side's K is
therefore kept at the pin levels of its own segments, and the model interpolates it on that side's levels. The
phase 13 MHz off f0 sees a lower level than the phase 7 MHz off on the low side and a higher one on the high
side, so a side's coupling is the one at which its K, read at the wide segment's pin level, gives the wide
segment's phase. The bench finds it by secant steps from the two-offset fit at one K.

Below the lowest measured level, K falls in proportion to the amplitude, because the limiter is linear there;
between levels it is interpolated in the logarithm of the amplitude. A level at which the ring does not lock
7 MHz off f0 takes K from its measured slip rate.

The ring's first node ``ring1`` is a slow node, and the ring's output buffer does not switch at its mean (at
ss_cold it switches at 0.436 of the supply). The tone's pull changes the node's slope, so the bench times
``ring1`` at the level whose crossings predict the edges of ``vco_out`` with the least spread over the five
segments at 5 mV (f0, +/- 7 and +/- 13 MHz), searched from 0.3 to 0.7 of the supply in steps of 0.02 and then
0.002.

Comparison with the transistors
-------------------------------

The bench runs the model and the receiver on one stimulus: four preamble bits, 16 PRBS7 bits at 5 mV, the next
16 at 1 mV, and 24 bits at 5 mV in runs of 3, 6, 1, 5, 2, 4, 1 and 2 equal bits. It does so at the model's own
code and again, with the same parameters, at the code that the rx deck's search finds at the corner (14, 22 and
12 at tt, ss_cold and ff_hot, stored in the bench). The two differ at ss_cold, where the short sweep puts code 23
at 50.13 MHz, a count of 200.5 in the logic's window, and the logic's own count on the receiver clears that bit.
The rows ``rx_held_code``, ``rx_code_ss_cold`` and ``rx_code_ff_hot`` fail when the rx deck's code moves, and the
stored codes must then follow. Each level is the mean over one tone's bits of the 50 ns average of
``up_f - dn_f`` centred on the sampling edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``error_40_pct``, ``error_60_pct``
     - the model's level against the transistors' over the 5 mV PRBS7 bits of each tone (rows ``model_40`` and
       ``model_60``, at most 15 %)
   * - ``runs_error_40_pct``, ``runs_error_60_pct``
     - the same over the bits with long runs
   * - ``rx_code_error_40_pct``, ``rx_code_error_60_pct``
     - the same as ``error_40_pct`` and ``error_60_pct`` at the rx deck's code (rows ``model_40_rx_code`` and
       ``model_60_rx_code``, at most 15 %), with ``rx_code_`` before every other figure of that run
   * - ``low_errors_model``, ``low_errors_transistors``
     - decisions that differ from the sent bit over the 1 mV bits

Over the bits with long runs the bench also prints, per tone, the mean delay from each ``ref`` edge to the
nearest ring edge and the time ``up`` and ``dn`` spend high in the same 50 ns window, for the model and the
transistors, at each code it ran. A level that disagrees can then be traced to the ring's phase or to the
detector's pulses. The figures of the last runs are in ``runs/model.md``.

Timing the edges
----------------

The buffered edges of ``ref`` and ``vco_out`` cross the whole supply within one 0.3 ns time step, so a
crossing found by interpolation scatters by about 100 ps from edge to edge. A 5 MHz phase near 9 degrees is
only 0.5 ns, and the scatter moved it by up to 1 degree between two runs whose segments were the same up to
that point. The bench therefore times each phase on the slow edges behind them (the limiter's output
``lim`` at its mean and the ring's first node ``ring1`` at the output buffer's trip level), using the buffered
edges only to pair them up and, averaged over a segment, to find that trip level. The receiver run
keeps its 0.3 ns step: with 0.5 ns its own 60 MHz level moved by 5 to 6 %.

Running it
----------

``model/hunil_model_run.sv`` reads a parameter file and a stimulus file (bits with their levels, or a PRBS7 count
for long records) and writes each bit's decision and bit-centre level, with the ring's edge delay and the
detector's high times over the same window. ``make model-ber`` runs the bit error rate
records from ``model/parameters/*.txt``.
