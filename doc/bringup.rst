Closing the loop
================

The loop was closed first with every block as a behavioural stand-in (``benches/behavioural``), and each block
family was then replaced by its transistor netlist from ``ip/``, one family at a time. Every row below is a
standalone run of ``benches/loop/run`` at tt on the schematic, with the families named in ``--behavioural`` left as
stand-ins. The phase error is t(div) minus t(ref) at each reference edge, from ``measure phase``, so a positive
value means that the divider lags. ``lock_ps`` is the largest error over the last ten reference cycles.

The stand-ins are an LC tank on the coil model with a limited negative conductance and a tanh varactor (about
70 MHz/V at vmid, 0.3 pF on vtune), a binary bank of 65 fF steps, an XSPICE divider by 24 or 25, an XSPICE
tri-state PFD with 300 ps of reset delay, a 100 uA pump at code 16, and the 46 kOhm plus 12 pF filter.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistor blocks
     - lock_ps, N = 24
     - lock_ps, N = 25
     - power_mw
     - One loop
   * - b1
     - none
     - 3.8
     - 27.4
     - 12.6
     - 0.3 min
   * - p1
     - pfd, pump, loop_filter, bias
     - 2.5
     - 20.5
     - 13.4
     - 6.9 min
   * - v1
     - as p1, with prescaler and counters
     - 0.7
     - 22.3
     - 13.6
     - 7.4 min
   * - x2
     - every block, first oscillator
     - 160.8
     - 250.3
     - 10.7
     - 41 min
   * - t1
     - every block, oscillator with a divider per varactor segment
     - 12.8
     - 86.0
     - 11.0
     - 20 min

What each swap changed:

- The charge-pump path raised the run time from 0.3 to about 7 minutes, because its edges and the replica
  amplifier force steps of about 6 ps. The loop dynamics barely moved, so the pump delivers close to its nominal
  100 uA.
- The prescaler and counters added little time and left the dynamics alone.
- The fcounter is idle in the loop (fc_en low) but holds 382 of the 734 transistors, and doubles the circuit
  equations and the device load time.
- The first transistor oscillator broke the lock (x2). It drifted about 8 MHz down over the first 100 ns as its
  shared varactor bias tap recovered from the start-up step, and the loop was still on the slow tail of the filter
  zero (46 kOhm times 12 pF, 550 ns) at 500 ns. With a divider for each varactor segment the drift is gone (t1).
- In t1 the N = 24 error falls from 200 ps to -25 ps by 110 ns and ends at 5 ps. The N = 25 error is set by the
  frequency preset and the +1000 ppm step, peaks at 129 ps near 240 ns, and is 59 ps at 488 ns on the tail of the
  filter zero.

Runs x3 and x4 (not in the table) used ``.options bypass=1 klu`` to save time. They showed a steady 80 to 95 ps
phase error that t1, on the same circuit without those options, does not have, so the loop decks run without them.
The failure notes give the details.
