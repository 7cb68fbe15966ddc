Logic flow
==========

The logic (``rtl/``, top ``synth_logic``) is placed and routed on sky130hd by the stock OpenROAD flow, unchanged,
from ``flow/``. ``flow/run`` runs the flow's own Makefile from its installed folder (``$FLOW_HOME``) with
``flow/config.mk``, writes everything to the run's folder, then times the routed layout and counts what routing
left. It prints three figures, which the ``flow`` bench of ``signoff/synth.toml`` holds to the specification:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``violations``
     - Detailed-routing DRC violations plus nets that break the antenna rule, after routing
     - 0
   * - ``setup_slack_ns``
     - Worst setup slack over the slow and fast corners, with a 5% derate
     - at least 0
   * - ``hold_slack_ns``
     - Worst hold slack over the slow and fast corners, with a 5% derate
     - at least 0

You can run it with ``make flow``, into ``build/flow/orfs``, or alone through signoff with
``signoff sim signoff/synth.toml flow --corner tt``. ``signoff run`` runs it once, as a bench with no corners. The
script fails with a message, and prints no figure, when a flow step fails or a report is missing or cannot be
read.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - Platform
     - sky130hd
     - The kit's high-density cells, as the flow ships them
   * - Front end
     - slang (``SYNTH_HDL_FRONTEND``)
     - Reads the SystemVerilog as written
   * - Adders
     - mapped by ABC (``ADDER_MAP_FILE`` empty)
     - The platform's full-adder cells gave a ripple subtractor that missed setup (see ``doc/failures.rst``)
   * - Corners
     - slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C
     - The kit has no library at 1.71 V, and at 1.60 V its cells are slower cold than hot
   * - Repair margins
     - setup 0.3 ns, hold 0.1 ns
     - Without a setup margin the worst path fell to -0.10 ns at global routing and ended at 0.15 ns only
       through the last repair
   * - Floorplan
     - core utilisation 40%, placement density 0.6
     -

Synthesis maps on the flow's typical library. The flow repairs at both corners, and the timing that the script
reads comes from one OpenROAD session a corner on ``6_final.odb``, with that corner's Liberty, the committed SDC
and the flow's own extraction (``6_final.spef``). The extraction uses the platform's nominal wire rules at both
corners.

``make lvs`` of the flow is left out because it fails as installed: KLayout stops on the platform's CDL with a pin
count mismatch (6 expected, got 7). The GDS has not been checked by Magic or KLayout DRC either. Only the detailed
router's own DRC and the antenna check count.

Constraints
-----------

``flow/constraint.sdc`` holds every constraint, including the derate (0.95 early and 1.05 late on cells and
nets), so the flow repairs against the same timing that is reported.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - ``clk``
     - 12.5 ns (80 MHz), uncertainty 0.2 ns setup and 0.05 ns hold
     - Reference clock
   * - ``div``
     - 10 ns (100 MHz), same uncertainty
     - Fastest oscillator (2.16 GHz) over 24 is 90 MHz, with margin
   * - ``addr``, ``wdata``, ``we``, ``fc_q``
     - input delay 3.75 ns max, 0.2 ns min, on ``clk``
     - Host port, and fcounter's count, which is static for three cycles before it is read (timed as a one-cycle
       input, which is stricter than needed)
   * - every output
     - output delay 3.75 ns max, 0 min, on ``clk``, 10 fF load
     - Host read port and the analog blocks' controls
   * - ``rst_n``, ``lead_ref``, ``lead_div``, ``vt_hi``, ``vt_lo``
     - at most 12.5 ns (``set_max_delay -ignore_clock_latency``), no hold check
     - Each reaches a two-flop synchroniser on ``clk``
   * - ``div`` to ``clk``
     - at most 10 ns, no hold check
     - The divided count crosses in Gray code through two flip-flops, so each bit need only arrive within one
       divided period
   * - ``clk`` to ``div``
     - at most 10 ns, no hold check
     - Only the reset reaches the divided clock's own reset synchroniser

Inputs are driven by a ``buf_2``. No path is declared false outright, and no multicycle path is used.

Results
-------

Run flow-2 is ``signoff sim signoff/synth.toml flow --corner tt`` on commit 65945f6, started 2026-12-23 at
03:03 UTC with ``NUM_CORES`` = 2, on 8 cores shared with a CI run. It took 12 min 16 s, of which the flow took
725 s and detailed routing alone 389 s. An earlier run of the same settings under heavier load took 22 min, and
wrote the same layout. The figures come from the routed layout with the flow's own extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
     - Printed
   * - Routing and antenna violations
     - 0
     -
     -
     - 0
   * - Worst setup slack (ns)
     - at least 0
     - 0.345
     - 3.537
     - 0.345
   * - Worst hold slack (ns)
     - at least 0
     - 0.419
     - 0.140
     - 0.140

The worst setup path runs from the stuck-bit scan's pair counter to the cause register at the slow corner. The
worst hold path is between the two stages of the divided count's synchroniser at the fast corner.

.. list-table::
   :header-rows: 1

   * - Layout, flow-2
     - Value
   * - Die
     - 299.2 x 299.2 um (0.0895 mm2)
   * - Standard cells, without fill
     - 5,248 (42,060 um2, 48% of the core)
   * - Flip-flops
     - 565
   * - Clock tree
     - 84 buffers and 40 inverters
   * - Buffers added by repair
     - 434
   * - Antenna diodes
     - 1
   * - Tap cells
     - 1,155

.. image:: img/flow_routed.png
   :alt: Routed logic, supply straps and fill hidden

The picture is flow-2's routed layout without the supply straps and fill, drawn by ``flow/picture.py`` in
OpenROAD's viewer. ``make flow-png`` draws it again from the last ``make flow`` (it needs Pillow).
