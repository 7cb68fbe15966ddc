Logic
=====

The logic runs on the 80 MHz reference clock (``clk``) and drives the analog pins of the synthesizer directly. It
powers the blocks up in order, picks the band of the capacitor bank, trims the pump current to the measured
oscillator gain, closes the loop and watches lock. A host reads and writes it through a small register port that is
synchronous to ``clk``. The reset ``rst_n`` is asserted asynchronously and released on the second ``clk`` edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - Reference clock, 80 MHz
   * - ``rst_n``
     - in
     - 1
     - Reset, active low
   * - ``div``
     - in
     - 1
     - Divided clock, asynchronous to ``clk``
   * - ``fc_q``
     - in
     - 14
     - fcounter count, read only while ``fc_en`` is low
   * - ``lead_ref``, ``lead_div``
     - in
     - 1 each
     - Lock-window flags, asynchronous to ``clk``
   * - ``fc_en``, ``fc_clr``
     - out
     - 1 each
     - fcounter gate and clear
   * - ``en``
     - out
     - 1
     - Bias and oscillator enable
   * - ``band``
     - out
     - 4
     - Bank code b3..b0; a set bit adds capacitance, so the frequency falls as the code rises
   * - ``trim``
     - out
     - 5
     - Pump code t4..t0, 60 + 2.5 x code uA (100 uA at 16)
   * - ``hold``
     - out
     - 1
     - Pump hold: both sources off and vtune tied to vset
   * - ``vsel``
     - out
     - 2
     - vset level: 0 vmid, 1 vlo, 2 or 3 vhi
   * - ``chan``
     - out
     - 1
     - 0 for N = 24 (1.920 GHz), 1 for N = 25 (2.000 GHz)
   * - ``addr``, ``wdata``, ``we``
     - in
     - 4, 8, 1
     - Host write port, taken on the rising edge of ``clk``
   * - ``rdata``
     - out
     - 8
     - Host read data, combinational from ``addr``

Registers
---------

Every register is eight bits wide, and unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - control
     - read, write
     - 0 enable, 1 channel, 2 recalibrate on loss of lock, 3 start the self-test sweep, 4 use the written band and
       trim, 5 measure the frequency once. Bits 3 and 5 clear themselves when the request is taken.
   * - 1
     - status
     - read; write 1 to bit 1 to clear it
     - 0 live lock, 1 sticky loss of lock, 2 calibration done, 3 calibration failed, 4 self-test done, 7:5 cause
   * - 2
     - band
     - read the code in use, write the forced code
     - 3:0
   * - 3
     - trim
     - read the code in use, write the forced code (16 after reset)
     - 4:0
   * - 4
     - frequency low
     - read
     - 7:0 of the last fcounter reading taken at vmid
   * - 5
     - frequency high
     - read
     - 5:0 hold bits 13:8 of that reading
   * - 6
     - frequency band
     - read
     - 3:0 band the reading was taken on
   * - 7
     - dead bands low
     - read
     - bands 7..0, 1 for a band that does not oscillate
   * - 8
     - dead bands high
     - read
     - bands 15..8
   * - 9
     - stuck bits
     - read
     - 3:0, 1 for a bank bit that moved the frequency by less than half a nominal step

.. list-table:: Causes in status bits 7:5
   :header-rows: 1

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1
     - band out of range: the fresh vmid count on the chosen band is more than 59 counts (0.7 of a step) from
       320 N
   * - 2
     - divider fault: N times the divided count differs from the fcounter count by more than 2 N
   * - 3
     - slope not positive
   * - 4
     - dead band found by the self-test sweep
   * - 5
     - stuck bank bit found by the self-test sweep
   * - 6
     - channel outside every band: the search ended on code 0 with the count at or below 320 N - 40, or on code 15
       with the count at or above 320 N + 40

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
     - ``en`` high, ``hold`` high at vmid
     - 80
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

The whole calibration takes about 27.2 us from the enable write, and 26.2 us from a change of channel. The trim keeps Icp Kvco / N at its nominal value. With the pump current
in units of 2.5 uA (24 + code), the code is

    code = round(40 x S x N / (24 x slope)) - 24

where S is the module parameter ``SLOPE_NOMINAL`` (56 counts, the 0.1 V step at 140 MHz/V), so that a slope of 56
counts gives code 16 at N = 24 and 18 at N = 25.

Lock detection starts when the loop closes. The divided clock is counted in its own Gray-coded counter, which
passes through two ``clk`` flip-flops before it is decoded, so a count caught changing is read as either its old or
its new value. The difference between divided and reference cycles is kept from the moment the loop closes. Lock
is reported after four consecutive 256-cycle windows in which the difference stays within +/-1 and neither lead
flag is seen. A window fails at the first cycle with a drift of 2 or a lead flag. The difference is then set to
zero and the count of four restarts with a fresh window on the next cycle, so a loop that slipped cycles and
settled again is reported locked 1024 cycles after its last failure. While locked, a drift of 2 or any lead flag is
a loss of lock. Each loss sets the sticky flag, which stays set until you write 1 to status bit 1, and, with bit 2 of
control set, restarts the calibration. A change of channel always opens the loop and calibrates afresh.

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
