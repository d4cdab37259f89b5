Chip-level model
================

The model in ``model/hunil_rx_model.sv`` is a real-number description of the receiver that runs in Icarus. It
follows the ring's phase against the injected tone in time with the general injection-locking equation

.. code-block:: text

   d(theta)/dt = (f0 - f_tone) - c K sin(2 pi theta) / (1 + K cos(2 pi theta))

where theta is in cycles, f0 is the free-running frequency of the trim code, c is w0 / 2Q expressed in Hz and K is
the injection strength at the tone's present amplitude. We integrate it with a fixed step (classical
Runge-Kutta), so a tone change, a phase step, a slip or a loss of lock at low input comes out of the same
equation. Adler's relation is its limit for small K.

The tone's rising and falling crossings and the ring's make the edges of ``ref`` and ``vco``. They drive the
phase detector as a state machine: ``up`` is set by a ``ref`` edge and ``dn`` by a ring edge, both are cleared a
reset width after they are both high, and each is also cleared while its own clock is low. Each output drives a
first-order RC section, and a comparator with its offset and noise decides on the sampling edge. The bit-centre
level is the 50 ns average of ``up_f - dn_f`` around that edge, as in the transistor decks.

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
   * - ``injection``: K above and below f0 and the edge offset at each pin level
     - delay from each ``ref`` edge to the nearest ``vco_out`` edge at f0 - 5 MHz, f0 and f0 + 5 MHz, at 1, 2, 5,
       10 and 50 mV at the source (pin levels measured), never at 40 or 60 MHz. The delay at f0 is the edge
       offset, and a side's change of delay times its tone is the locked phase on that side
   * - ``lock_coupling`` (c above and below f0)
     - at 5 mV, from the locked phase 5 MHz off f0 and that side's half-range of lock-in, found by bisection
       in four steps from 12 to 36 MHz off f0 (the tone switched on at a free-running ring each time, as in bench
       ``lock``)
   * - ``ref_duty``, ``vco_duty``
     - the same runs at 5 mV
   * - ``pd_level``, ``pd_reset``, ``filter_tau``
     - the drawn detector and filter: the average for a 2 ns lead at 50 MHz, the width of the lagging pulse, and
       the 63 % time of a step through the detector's own buffer
   * - ``comparator_offset``
     - the comparator deck at the corner, no mismatch
   * - ``comparator_noise``, ``input_noise``
     - the noise deck (estimates)
   * - ``tone_ratio``
     - ``.ac`` of the channel into the receiver at 40 and 60 MHz

The ring does not pull in the same way on both sides: at tt it locks in to 30.1 MHz above f0 and 22.6 MHz below,
so each side has its own K and coupling, and the model takes the side of the tone it receives. Where a side's
half-range is smaller than the general equation allows for the phase measured 5 MHz off f0, the bench keeps the
phase and takes Adler's limit (K near zero), and says so. It also prints the phase measured 15 MHz off f0 beside
the model's, as a check that is not fitted.

Below the lowest measured level, K falls in proportion to the amplitude, because the limiter is linear there;
between levels it is interpolated in the logarithm of the amplitude. A level at which the ring does not lock
5 MHz off f0 takes K from its measured slip rate.

Running it
----------

``model/hunil_model_run.sv`` reads a parameter file and a stimulus file (bits with their levels, or a PRBS7 count
for long records) and writes each bit's decision and bit-centre level. ``make model-ber`` runs the bit error rate
records from ``model/parameters/*.txt``.
