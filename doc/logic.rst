Logic
=====

The logic runs on the 80 MHz reference clock (``clk``) and drives the analog pins of the synthesizer directly. It
powers the blocks up in order, picks the band of the capacitor bank, trims the pump current to the measured
oscillator gain, closes the loop and watches lock. A host reads and writes it through a small register port that is
synchronous to ``clk``. The reset ``rst_n`` is asserted asynchronously and released on the second ``clk`` edge.

The ports and registers are listed in the datasheet.

Operation
---------

Setting the enable bit starts the sequence below. Each count window clears fcounter, waits 20 cycles for the band
or vtune to settle, gates fcounter and counts the divided clock over the same 320 cycles (4 us, 250 kHz a count),
and reads fcounter three cycles after the gate closes.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Cycles
   * - Start
     - ``en`` high, ``hold`` high at vmid, C1 precharged to vset
     - 160
   * - Band search
     - For bits 3 to 0, set the bit and count a window. The bit is kept while the count exceeds 320 N - 40. Every
       window is also checked against the divided count.
     - 4 windows of 343
   * - Pump trim
     - Count a fresh vmid window on the chosen band, then one at vlo if that count is above 320 N, else at vhi. The
       slope is the difference on the settling side.
     - 2 windows of 343
   * - Code and close
     - Return vset to vmid and divide, one quotient bit a cycle, clamping to 0..31. Release ``hold`` once both the
       division and 20 cycles at vmid are over.
     - 23

Every calibration passes through Start, whether it follows the enable write, a change of channel or of forced
codes, a loss of lock or a monitor flag. While ``hold`` is high the loop filter ties C1 to vset past its resistor,
and Start with the first window's 20 settling cycles gives C1 about 2.25 us to charge before the first count. C1
starts near 0 V at enable and up to 0.5 V from vmid after a monitor flag, and through the resistor alone it would
settle with a time constant of about 1.5 us and read bit 3 about 20 counts low. Through vset's own source (7.4 kOhm
at tt, 9.5 kOhm at ss_hot) it settles with 0.4 to 0.6 us. The whole calibration takes about 28.3 us from the
enable write or from any restart. The trim keeps Icp Kvco / N at its nominal value. With the pump current
in units of 2.5 uA (24 + code), the code is

    code = round(40 x S x N / (24 x slope)) - 24

where S is the module parameter ``SLOPE_NOMINAL``, so that a slope of S counts gives code 16 at N = 24 and 18 at
N = 25. S is 50 counts, the 0.1 V step at 125 MHz/V as the held windows read it. The hold switch rectifies the vtune
ripple and lifts the node most at vmid, so the held slope reads about a tenth below the gain at the node in the
closed loop, and 50 counts put the loop's crossover near 2 MHz.

Lock detection starts when the loop closes. The divided clock is counted in its own Gray-coded counter, which
passes through two ``clk`` flip-flops before it is decoded, so a count caught changing is read as either its old or
its new value. The difference between divided and reference cycles is kept from the moment the loop closes. Lock
is reported after four consecutive 256-cycle windows in which the difference stays within +/-1 and neither lead
flag is seen. A window fails at the first cycle with a drift of 2 or a lead flag. The difference is then set to
zero and the count of four restarts with a fresh window on the next cycle, so a loop that slipped cycles and
settled again is reported locked 1024 cycles after its last failure. While locked, a drift of 2 or any lead flag is
a loss of lock. Each loss sets the sticky flag, which stays set until you write 1 to status bit 1, and, with bit 2 of
control set, restarts the calibration. A change of channel always opens the loop and calibrates afresh, and a change
of the forced-codes bit opens the loop and passes through Start to its new codes.

The vtune monitor's flags ``vt_hi`` and ``vt_lo`` each pass through two ``clk`` flip-flops, like the lead flags,
and show in register 10 while the loop is locked. While vtune is held (start, search, trim, self-test, reading) and
until lock is reported after each close, they are ignored, because the pump's acquisition pulses through the filter
resistor swing vtune past both thresholds within a cycle. A flag that shows sets the sticky bit, which stays set
until you write 1 to bit 1 of register 10 with the flag low. With bit 6 of control set, a flag that rises while the
loop is locked restarts the calibration as a loss of lock does, without setting the loss-of-lock flag, so the loop
is calibrated again where the drift has taken the bands. Only a rise counts, so a flag that is already high when
lock is reported (a comparator stuck high, for example) is shown but starts no calibration. Under forced codes the
flags are shown and never restart anything.

When calibration fails, the loop stays open with vtune held at vmid, the failed bit is set and the cause is given.
A new calibration starts on a change of channel or when you clear and set the enable bit.

With control bit 4 set, the logic starts the blocks, closes the loop on the band and trim you wrote and runs no
calibration. The codes you write afterwards take effect at once.

Self-test and frequency reading
-------------------------------

The self-test sweep and the single reading are taken while the loop is closed or after a failed calibration, and
wait until then. A request written while the enable bit is clear is dropped. The sweep counts all 16 bands at vmid. A band whose count is below 1024 is dead. A bank bit is
stuck unless at least one pair of live bands that differ in that bit alone shows the bit lowering the count by 40
or more, so a dead band does not mark a good bit as stuck. The cause field then shows 4 for a dead band, or 5 for a
stuck bit. The loop is then calibrated again and closed.

The single reading counts one window at the band in use with vtune held at vmid, stores it in registers 4 to 6 and
closes the loop again on the same codes, without a new calibration. The live lock bit is low while the loop is
open for the reading, and no loss of lock is reported.

Verification
------------

``make logic`` runs ``benches/logic/run``. It builds the bench against the model's library and its Verilated logic
from ``mk/model.mk``, verilated once with every Verilator warning fatal, runs the cases of
``benches/logic/bench.cpp`` around the C++ loop model, and runs the reset test
(``benches/logic/reset_test``) in Icarus. It prints ``failures``, the number of cases that failed, and
``unknown_outputs``, the number of output bits that are x or z after reset with every input defined. Each case's
name and result go to stderr.

The cases use a nominal parameter set built in the bench, because no transistor corner bears on the logic. Its band
curves fall from 2.13 GHz at code 0 in 21 MHz steps, with 140 MHz/V around vmid and 100 uA at code 16. You can run
them on a characterisation file instead with ``build/bin/logic_bench --params FILE``, although the cases that
place a fault on a particular band assume the nominal curves.

.. list-table::
   :header-rows: 1

   * - Cases
     - Checks
   * - Enable on each channel, band curves slid across one step in 1.5 MHz increments
     - Lock reported, every search decision consistent with its count and each count within 2 of the model, 1 ppm
       within 40 us, final vtune within 0.35 V to VDD - 0.35 V
   * - Bit 0 rejected, trim counts with errors of opposite sign
     - Trim code equal to the one its counts give, and within one code of the model's gain
   * - Oscillator held 3 MHz and 100 ppm above and below the channel after a calibrated lock
     - Loss reported as soon as the divided edge leaves the window, no lock while it is outside, loop left closed
   * - Forced codes with the oscillator held on the channel and the reference stepped 3 MHz and 100 ppm, and the
       oscillator held 200 ppm off from the start
     - Loss reported and no lock while the divided edge is outside the window, or no lock at all
   * - Channel outside every band, a dead band in use, an uneven step, a zero or negative slope, divider faults
     - Failure and its cause reported, loop open with vtune at vmid
   * - Each bank bit stuck open and closed on both channels
     - Locked on the channel, or failed with a cause
   * - Random resolution of the Gray bits caught changing, 48 windows in lock, with the nominal pump and with the
       pump mismatched by 3 %
     - No loss of lock, and a crossing resolved at random on at least 90 % of the reference edges
   * - Reference stopped for 1 us, with and without recalibration
     - Loss reported, lock again within eight windows of reacquisition, sticky flag kept until a 1 is written to it
   * - Channel changed both ways
     - 1 ppm on the new channel within 40 us
   * - Self-test with no fault, a dead band, a bit stuck open and a bit stuck closed
     - Dead bands, stuck bits and cause as planted
   * - Single reading, forced codes, reset values, disable and enable again
     - Reading within 2 counts of the model, codes and registers as written
   * - Band curves drifted after lock until vtune passes the high threshold (N = 24) or the low one (N = 25) by
       about 35 mV, held, and drifted back, with control bit 6 clear
     - Each live bit read every cycle agrees with vtune over the last four cycles (5 mV guard either side of
       each threshold), sticky bit kept while the flag is high and after it falls until a 1 is written to bit 1,
       no recalibration and no loss of lock
   * - The same drift with control bit 6 set, toward each rail
     - Loop opened within two cycles of the flag, one full calibration, lock again near vmid on another band,
       no loss of lock reported
   * - Each comparator stuck high from reset with control bit 6 set, and a single reading after lock
     - Register 10 reads 0 until lock, then the flag and the sticky bit, with no restart, and the sticky bit
       alone from the reading's hold until lock again
   * - Forced codes with the drift to the high threshold and control bit 6 set
     - Flag raised and cleared with vtune, no calibration window
   * - Band curves of 115 MHz/V drifted from band 5 near vmid until vtune passes the low threshold, with control
       bit 6 set, C1 48 pF and the held network of the chip, where the drift leaves band 8 ten counts above the
       keep floor
     - Recalibrated band equal to that of a calibration from vmid at the drift's end (band 8), bit 3 count within 2
       of it, and at least 5 counts lower with the precharge path left out

The logic's placement, routing and timing on sky130hd are described in ``doc/flow.rst``.
