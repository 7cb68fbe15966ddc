# boundbandlo

boundbandlo is an integer-N LC frequency synthesizer on SKY130. It is the first local oscillator of a
superheterodyne transceiver and gives 1.920 GHz (N = 24) or 2.000 GHz (N = 25) from an 80 MHz reference, on a
1.8 V supply from -40 to 85 C.

Its oscillator is a complementary cross-coupled LC pair (nfet_01v8_lvt and pfet_01v8_lvt under a pfet_01v8 tail)
across a 2.14 nH coil, tuned coarsely by a 4-bit binary MIM bank and finely by pfet_01v8 MOS varactors whose
channels sit on a bias node filtered at about 280 kHz. A TSPC 4/5 prescaler with program and swallow counters
closes the loop through a tri-state PFD, a replica-matched charge pump and a passive second-order filter. A bias
cell feeds the oscillator tail, the buffer and the pump, a CML buffer turns the tank swing into CMOS LO outputs and
the divider clock, and a lock window flags a reference cycle in which either clock led by more than about 1 ns.
Two comparators with hysteresis flag a tuning voltage that has drifted within about a quarter of VDD of either rail.
SystemVerilog logic on the reference clock starts the blocks, picks the band, trims the pump current to the
measured oscillator gain, closes the loop, watches lock and serves a small register block with a self-test.

```
 ref ──┬──────────►┌─────┐ up,dn ┌──────┐  vtune  ┌───────────────────────────┐     ┌───────────┐ lo_p, lo_n
       │   div ───►│ pfd ├──┬───►│ pump ├───┬────►│ vco_core, varactors,      ├────►│ lo_buffer ├──────────►
       │    ▲      └─────┘  │    └──────┘   │     │ capbank, coil across it   │     └─────┬─────┘
       │    │               └─► lockwin     loop_filter          ▲ b0..b3           │ dclk
       │    │                     │ lead_ref, lead_div ▲ t0..t4  │                  ├──► fcounter ──► q0..q13
       │    └── divider: prescaler 4/5, counters /6 and swallow ◄───────────────────┘
       │                          ▼                    │         │
       └──► logic (rtl/): start-up, band search, pump trim, lock detect, self-test, registers
```

## Status

Every analog block is a transistor subcircuit of kit devices (the coil is an equivalent-circuit model, because the
kit has no coil). The logic, its self-checking bench and the C++ loop model around the Verilated logic are built,
and the model sets bandwidth, phase margin, lock time and the self-test reading at every corner from
characterisation runs of the transistor blocks at that corner. The switched capacitor bank is drawn
(`layout/capbank.py`), passes DRC and LVS under `signoff/capbank.toml`, and every bench that holds the oscillator
simulates its extraction. The other blocks are schematics. The noise bench gives a random jitter estimate from
`.noise` of the blocks and the oscillator's impulse sensitivity (`doc/model.rst`), checked against Leeson's formula
from the tank's measured Q, swing and power. The logic goes through the kit's stock OpenROAD flow on sky130hd as the
`flow` bench (`flow/`, `doc/flow.rst`).

C1 is precharged to vset while hold is high, and every calibration, at enable and after a restart, passes through
Start, so the first count window sees C1 settled. The model starts C1 and vtune at 0 V at enable. The loop bench
judges the model on the loop's step responses, held and stepped runs from the same preset state, and the drift
bench runs every drift case in both directions with each corner's monitor trips. The oscillator tail's feed is
filtered below about 5 kHz and bypassed while the logic holds vtune, and the varactor wells sit behind their own RC,
so a 10 MHz supply tone pushes the oscillator by at most 0.22 of its tuning gain. The 4 GHz mode's core, bank,
quadrature divider, clock multiplexer and varactor switch are built as schematics, and its loop is not built yet. Every row that is not met yet, and every
part not built, is listed in `signoff/pending`.

## Results

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors high) and ff_cold (ff,
1.89 V, -40 C, resistors and capacitors low). Every bench that holds the oscillator simulates the drawn bank's
capacitance-only extraction, and every other block is its schematic. Each bench characterises the blocks that its
figures need in its own run folder, and the model takes every parameter from the characterisation that its own
bench made at that corner.

Rehearsal ci-15 is a clean-clone `.ci/run` of commit a452675, started 2026-12-25 at 12:19:58 UTC with an empty
HOME on the 8-core development machine. It ran for 109.2 minutes. Every row of the specification and every row of
the project's own was met, and six of the seven planted faults were caught. The seventh, the filter resistor fault,
did not apply, because its patch still held the filter's old resistor line, so the run ended SIGNOFF FAIL. The patch
now holds the 21.0 um resistor (commit 78ffc4c). On a patched copy of that commit the filter bench reads 10.37 kOhm
at tt against 18 to 30. Run ci-15f, `signoff run signoff/synth.toml --only faults` on a clean clone of 78ffc4c from
14:12 UTC, applied the patch, and its fault run missed filter_resistance at all three corners (8.75 to 11.99 kOhm).
That run first reruns the rows that the faults compare against, three loop benches among them, and they did not
finish within signoff's 60 minutes, so ci-15f judged no fault.

Rehearsal ci-18, a clean-clone `.ci/run` of commit 5bd8194 with an empty HOME from 2026-12-26 08:48:34 UTC, ended
SIGNOFF PASS on both configurations: every row was met and all seven planted faults were caught. Its times are
under Run time. Its worst figures, those that signoff's report holds, equal ci-16's (e04e513) but for the loop
bench's, whose decks now hold the fcounter's clock front end alone: lock 49.03 ps at tt and 119.36 ps at ff_cold,
model rows 6.07 and 11.47 %, and the frequency error 154.1 ppm at ff_cold, against ci-16's 49.04, 119.37, 6.06,
11.48 and 154.5. The tables give ci-15's figures at each corner.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.915 | 1.732 | 1.678 | 1.772 | model bench on the schematic with extracted bank, ci-15 |
| Highest frequency covered (GHz) | at least 2.005 | 2.145 | 2.112 | 2.155 | model bench on the schematic with extracted bank, ci-15 |
| Least overlap of adjacent bands (%) | at least 30 | 83.5 | 80.6 | 85.9 | model bench on the schematic with extracted bank, ci-15 |
| Loop bandwidth after trim, open-loop unity-gain frequency, worse channel (MHz) | 1.5 to 2.5 | 1.728 | 1.817 | 1.628 | model, ci-15 |
| Phase margin after trim (deg) | at least 55 | 61.53 | 57.79 | 61.69 | model, ci-15 |
| Lock time, enable to 1 ppm (us) | at most 40 | 34.91 | 35.14 | 33.79 | model, ci-15 |
| Self-test reading against the oscillator bench (%) | at most 0.5 | 0.011 | 0.010 | 0.010 | model, ci-15 |
| Reference spur at 80 MHz, detector, pump and filter without the lock window (dBc) | at most -42 | -93.2 | -91.6 | -92.4 | schematic with extracted bank, ci-15 |
| Static phase error, worst of 16 samples at three vtune levels (ps) | at most 60 | 41.6 | 47.8 | 33.6 | schematic, ci-15 |
| Transistor loop holds lock, lock_ps (ps) | at most 150 | 49.04 | 50.33 | 119.37 | schematic with extracted bank, ci-15 |
| Model against transistors, phase step (%) | at most 20 | 2.72 | 6.06 | 2.11 | model and schematic with extracted bank, ci-15 |
| Model against transistors, frequency step (%) | at most 20 | 11.48 | 10.99 | 5.44 | model and schematic with extracted bank, ci-15 |
| Supply power in lock, N = 24 (mW) | at most 36 | 12.23 |  |  | schematic with extracted bank, ci-15 |
| Failed cases of the logic bench | 0 | 0 |  |  | register level, ci-15 |
| Outputs unknown after reset, Icarus | 0 | 0 |  |  | register level, ci-15 |
| Jitter, 10 kHz to 40 MHz, estimate without the reference source (ps) | at most 1.5 (stretch 1.2) | 0.978 |  |  | noise bench, model on the schematic with extracted bank, ci-15 |
| Routing and antenna violations of the logic after the stock flow | 0 | 0 |  |  | routed logic, ci-15 |
| Worst setup slack of the logic, slow and fast, 5 % derate (ns) | at least 0 | 0.490 |  |  | routed logic, ci-15 |
| Worst hold slack of the logic, slow and fast, 5 % derate (ns) | at least 0 | 0.139 |  |  | routed logic, ci-15 |

The project adds rows of its own:

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Least phase margin over the vtune span that calibration can leave (deg) | at least 55 | 61.53 | 56.92 | 60.13 | model, ci-15 |
| Frequency error over the loop's last ten cycles, worse channel (ppm) | at most 160 | 87.0 | 74.3 | 154.5 | schematic with extracted bank, ci-15 |
| Model's vtune load against the transistor loop's (%) | at most 10 | 4.27 | 3.59 | 4.23 | model and schematic with extracted bank, ci-15 |
| Losses of lock in the drift cases, both channels and directions | 0 | 0 | 0 | 0 | model on the schematic with extracted bank, ci-15 |
| Least phase margin along the drift cases (deg) | at least 55 | 59.55 | 55.10 | 60.49 | model on the schematic with extracted bank, ci-15 |
| 10 MHz supply tone pushing over the tuning gain | at most 0.25 | 0.051 | 0.220 | 0.157 | schematic with extracted bank, ci-15 |
| Tail current within 0.1 % from enable, hold high (us) | at most 1.25 | 0.612 | 0.866 | 0.428 | schematic, ci-15 |
| Oscillator loop gain, band 15, at ss, 1.71 V, -40 C | at least 2.5 |  | 4.37 |  | schematic with extracted bank, ci-15 |
| Lock window, reference ahead and divided clock ahead (ns) | 0.7 to 1.5 | 0.746 / 0.746 | 1.098 / 1.098 | 0.840 / 0.840 | schematic, ci-15 |
| Lock window at ss, 1.71 V, -40 C (ns) | 0.7 to 1.5 |  | 1.449 / 1.449 |  | schematic, ci-15 |
| Loop filter zero resistance (kOhm) | 18 to 30 | 21.75 | 24.71 | 18.67 | schematic, ci-15 |
| Loop filter integrating capacitance (pF) | 38 to 60 | 48.11 | 54.16 | 42.41 | schematic, ci-15 |
| VDD minus the vtune at which vt_hi rises (V) | 0.38 to 0.52 | 0.432 | 0.406 | 0.458 | schematic, ci-15 |
| vtune at which vt_lo rises (V) | 0.38 to 0.52 | 0.428 | 0.399 | 0.455 | schematic, ci-15 |
| Hysteresis of vt_hi and vt_lo (mV) | 20 to 80 | 42.7 / 45.8 | 48.5 / 59.6 | 36.2 / 35.2 | schematic, ci-15 |
| Monitor flag toggles with vtune held | 0 | 0 | 0 | 0 | schematic, ci-15 |
| Monitor supply current (uA) | at most 30 | 15.8 | 12.8 | 19.8 | schematic, ci-15 |

The drift bench lost no lock at any corner in either direction. At tt the four ends (-40 C, 85 C, 1.71 V and
1.89 V) kept 59.55 degrees of least margin, vtune at most 285 mV from vmid and the bandwidth between 1.35 and
1.96 MHz along the paths. At ff_cold, drift to and from 85 C kept 60.49 degrees and vtune at most 500 mV from vmid.
At ss_hot the least margin was 55.10 degrees (N = 25, drift to -40 C), and the warm drift from -40 C took vtune
624 mV above vmid, 117 mV past the characterised window end (item drift-reach in `signoff/pending`). The row drift_margin
was added after ci-15. It reads the drift bench's least margin (drift_pm_min_deg), which ci-15 printed at every
corner. Run drift-ss (`signoff sim signoff/synth.toml drift --corner ss_hot` with the row in, from 14:17 UTC,
26 minutes and 1838 CPU-seconds) read the row as met at 55.1 degrees.

The rows that are not met, and the parts not built, stand in `signoff/pending`. The loop bench judges the model
on the loop's response to a step. Each channel's transistor loop runs held and stepped from the same preset state,
the model runs the same four cases from that state, and each row compares the stepped run less the held one. The
same runs give the load that the transistor loop shows on vtune, and the model counts the pump's own output
capacitance in C2 beside the varactors (`doc/failures.rst`). The frequency error at ff_cold, 154.5 ppm against 160,
comes from the N = 25 stepped run, whose held twin reads 87.5 ppm.

Other figures from the oscillator bench in ci-12: oscillator gain 135.1 / 134.0 / 131.2 MHz/V near vmid on band 8
(tt / ss_hot / ff_cold), vtune load 1.87 pF at 0.35 V and 0.83 pF at VDD - 0.35 V at tt, vtune ripple
189 / 139 / 262 mV peak to peak, and tank swing 2.04 / 1.84 / 2.28 V peak to peak. The oscillator bench now runs
band 8 alone for the supply pushing and its own tuning gain there. With the tail gate filter in and the varactor
wells behind their RC, a 10 mV, 10 MHz supply tone pushes by 6.91 / 30.35 / 18.59 MHz/V in ci-15, 0.051 / 0.220 /
0.157 of the tuning gain, where it was 61 to 72 % before, and the DC pushing is -225.8 / -183.3 / -259.9 MHz/V,
which the loop removes (`doc/failures.rst`).

![Tuning curves](doc/img/tuning.png)

The solid tuning curves above are the oscillator bench's at tt in ci-3 (the clean-clone run of efe4b8a), on the
extracted bank. The dashed ones are the same bench on the schematic bank, run on
2026-12-23 at 03:23 UTC on d302ea9, whose oscillator circuits equal efe4b8a's. The schematic bank covers 1.749 to
2.211 GHz with 82.0 % least overlap at tt, against 1.732 to 2.145 GHz and 83.5 % with the extracted bank: the
extracted wiring and switch loads lower the top band most, by 66 MHz, and the bottom band by 17 MHz.

The plot below is the model bench at tt in run ci-12 (commit a3fbc52), the model on the characterisation of the
schematic with the extracted bank that the bench made: frequency from enable through start-up, band search, pump
trim and close, to within 1 ppm on both channels. `python3 scripts/plots.py acquisition` draws it from the
bench's trace folder.

![Acquisition from enable](doc/img/lock_model.png)

![Lock transient](doc/img/lock_n24.png)

The lock transient above is the loop bench's N = 24 transistor loop at tt in run ci-12 (commit a3fbc52), on the
schematic with the extracted bank, started 200 ps from lock. It settles at -24.4 ps of static phase.
`python3 scripts/plots.py lock` draws it from the bench's lock_n24.csv.

## Running it

The project needs the `signoff` command on PATH, ngspice 45, Verilator 5, Icarus Verilog, g++, Magic, Netgen,
KLayout with its Python module (under `$PYTHON_EXE`, or `python3`), Yosys and OpenROAD with the stock OpenROAD
flow under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the
specification is met, the run ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the tools, the model and the bank's layout, then runs the loop bench at the typical corner through `signoff sim`, on the extracted bank as CI does: its characterisation, the four whole transistor loops (each channel held and stepped) and the model comparison. |
| `make check` | Builds the measurement tool, the model and the logic bench, runs their unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make gds` draws the bank into `build/gds/capbank.gds` and `make layout-png` redraws its picture. The other
targets each run one bench or sweep:

| Command | What it runs |
|---|---|
| `make model-bench` | The model bench at tt: range, overlap, the loop model's figures and the reference spur |
| `make noise-bench` | The noise bench at tt, the jitter estimate and its breakdown |
| `make noise-corners` | The noise bench at ss_hot and ff_cold, outside CI, into `build/noise_corners/` |
| `make vco` | The oscillator bench at tt: supply pushing at DC and for a 10 MHz tone, and the tuning gain on the same band |
| `make model-schematic` | The model bench at tt on the schematic bank, for the tuning plot's comparison |
| `make vtmon-mismatch` | Ten seeded mismatch samples of the vtune monitor's deck at tt, outside CI (`benches/vtmon/mismatch.toml`) |
| `make crossings` | Each block's shortest bench once at the crossing corners, outside CI (`doc/crossings.rst`) |
| `make vco4` | The 4 GHz core with its coil and a centring pair at tt, ss_cold and ss_hot (tuning, loop gain, temperature drift), and the 4 GHz bank's end bands and Q at those corners and ff_cold, outside CI |
| `make div2iq` | The 4 GHz mode's divider by 2 at tt, ss_hot and ff_cold: input sensitivity and self-resonance, and the quadrature and duty on the 4 GHz core at its outputs and at the I and Q buffers' outputs, outside CI |
| `make dclkmux` | The 4 GHz mode's clock multiplexer at 2.2 GHz from either input at ss_hot, and the varactor switch's on resistance and off capacitance at tt, ss_hot and ff_cold, outside CI |
| `make div2iq-mismatch` | 16 seeded mismatch samples of the divider and I and Q buffers on the 4 GHz core at tt, ss_hot and ff_cold, for the quadrature rows, outside CI (`benches/div2iq/mismatch.toml`) |
| `make logic` | The logic bench |
| `make plots` | The plots in `doc/img/` from the last runs of the targets above (it needs matplotlib, which the tests do not install) |

While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs one bench at one corner. `signoff run`
runs only the benches that some row reads.

## Run time

Each bench characterises the blocks that its figures need in its own run folder, and nothing is kept between
benches or runs. `make check` gives `signoff run` three times as many bench runs at a time as the machine has cores,
so the long benches start first and the static phase samples and the short benches do not queue behind them, and
so signoff's fault phase, which splits those slots among the seven planted faults, runs the pump reference fault's
three model corners at once. A characterisation runs up to three decks at once and starts its second and third
only while the machine has a free core, the loop bench runs its four 500 ns loops at once, and every deck runs
ngspice on one thread. The loop decks hold the fcounter's clock front end alone, since they tie fc_en low and its
counter stages never switch (`doc/failures.rst`, Whole run past CI's two hours).

Rehearsal ci-18 (commit 5bd8194, clean clone, empty HOME, 8 cores, 2026-12-26 from 08:48:34 UTC) took 87.6
minutes of wall time and 666 CPU-minutes (39593 s user and 364 s system, `/usr/bin/time -v` around `.ci/run`), with
nothing else on the machine. The build and unit tests took 1.4 minutes, the bank's configuration 12 seconds, the
synthesizer's rows 71.6 minutes and its fault phase 14.3 minutes. The one-minute load average read 27 and 22 at 9
and 29 minutes into the rows, and 17 at 48. The drift bench at tt and the loop benches set the end of the rows:

| Bench, corner | Ended after (min) | Wall (min) | CPU (min) |
|---|---|---|---|
| loop, tt / ss_hot / ff_cold | 69.7 / 69.4 / 70.8 | 69.7 / 69.3 / 70.8 | 64.8 / 64.2 / 67.1 |
| drift, tt / ss_hot / ff_cold | 71.6 / 49.3 / 59.7 | 64.0 / 41.6 / 48.9 | 86.5 / 33.3 / 39.0 |
| noise, tt | 57.9 | 57.8 | 22.5 |
| model, tt / ss_hot / ff_cold | 28.3 / 28.1 / 28.9 | 28.3 / 28.1 / 28.8 | 24.1 / 23.6 / 25.3 |
| startup, tt / ss_hot / ff_cold | 35.5 / 34.7 / 37.6 | 24.6 / 23.6 / 26.5 | |
| vco, tt / ss_hot / ff_cold | 28.9 / 28.5 / 29.5 | 18.0 / 17.6 / 18.5 | |
| flow | 38.6 | 31.1 | |
| logic | 7.6 | | |

The wall and CPU minutes are those that each bench printed, but those of the startup, vco and flow benches, which
are read from their run folders' times; "ended after" counts from the start of the synthesizer's rows (08:50:09
UTC). The vco, flow and logic benches print no CPU figure, and the deck benches (startup, lockwin, vtmon, filter,
tank and the 48 static phase samples) print no time at all. In the fault phase the pump reference fault reran the
model bench at its three corners at once, and it set the phase's 14.3 minutes.

Rehearsal ci-17 (commit 83a1aa2, from 07:03:18 UTC) ran the same benches but with signoff's 30 minutes for the
start-up and lock window decks. It took 101.5 minutes and 773 CPU-minutes, its rows 86.7 and its fault phase 12.7,
and met every row but one: the start-up deck at ff_cold had not finished after 30 minutes, so the run ended SIGNOFF
FAIL (`doc/failures.rst`, Whole run past CI's two hours). Its loop benches took 83 to 86 minutes and 77 to 80
CPU-minutes each. No run separates the causes of the 15 minutes and 107 CPU-minutes between ci-17 and ci-18.
Rehearsal ci-16 (e04e513, twice the cores in slots and the whole fcounter in the loop decks) took 125.3 minutes and
880 CPU-minutes, its rows 97.1 and its fault phase 26.4. The 45 minutes that a whole run must take are not met, and
the item ci-time in `signoff/pending` stays open.

On a machine with 2 cores, 666 CPU-minutes take more than five hours, so the 120 minutes of CI need 8 cores.

The model bench now characterises once for the range, the overlap, the loop model and the spur, the noise bench runs
at tt alone, and `signoff run` no longer runs the spur bench. The benches up to nc-1 were run one at a time on
the 8-core machine, with other work on it (load average about 9), and the runs from startup-tt on side by side
(load average 8 to 10), each through `/usr/bin/time -v signoff sim
signoff/synth.toml BENCH --corner C --out build/signoff/RUN` (`build/w/RUN` from startup-tt on), on 2026-12-25. Every run was on the schematic with the
extracted bank, and the benches of commits 9a89425 and 5823df1 are the same. base-model and base-spur are the old
benches on bc46b69, for the check in `doc/model.rst`.

| Run | Bench, corner | Commit | Start (UTC) | Wall (min) | CPU (s) |
|---|---|---|---|---|---|
| base-model | old model, tt, stopped after its characterisation | bc46b69 | 00:31 | 25.0 | 1574 |
| base-spur | old spur, tt | bc46b69 | 00:56 | 11.8 | 701 |
| bm-tt | model, tt | 9a89425 | 01:08 | 14.4 | 1364 |
| nb-tt | noise, tt | 9a89425 | 01:24 | 13.5 | 1094 |
| vco-tt | vco, tt | 9a89425 | 01:40 | 1.2 | 90 |
| vtmon-mm | `make vtmon-mismatch`, ten samples at tt | 5823df1 | 01:42 | 3.2 | 428 |
| bm-ss | model, ss_hot | 5823df1 | 01:46 | 10.4 | 1266 |
| bm-ff | model, ff_cold | 5823df1 | 01:58 | 10.5 | 1405 |
| nc-1 | `make noise-corners`, noise at ss_hot then ff_cold | 695ef44 | 02:09 | 21.9 (13.3 and 8.5) | 2146 |
| startup-tt | startup, tt | bias change over eb4b60b | 11:12 | 5.9 | 355 |
| startup-ss | startup, ss_hot | bias change over eb4b60b | 11:19 | 5.2 | 311 |
| vco-tt2 | vco, tt | 08e2285 | 11:23 | 2.1 | 185 |
| vco-corners | vco, ss_hot and ff_cold side by side | 08e2285 | 11:26 | 2.6 | 424 |
| startup-ff | startup, ff_cold | 08e2285 | 11:26 | 9.1 | 470 |
| noise-tt | noise, tt | 08e2285 | 11:26 | 13.8 | 1255 |
| loop-tt | loop, tt | 08e2285 | 11:26 | 38.8 | 5506 |
| loop-ff_cold | loop, ff_cold | 08e2285 | 11:26 | 40.1 | 5832 |

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `layout/` | `capbank.py`, the klayout.db script that draws the switched bank |
| `rtl/` | The logic, one SystemVerilog module a file, top `synth_logic` |
| `model/` | The event-driven C++17 loop model around the Verilated logic, and its unit tests |
| `benches/characterise/` | The characterisation script, which the model, noise and loop benches each run in their own run folder for the blocks, bands and vtune points that they need |
| `benches/model/` | Model bench: range and overlap from its own characterisation, the loop model from enable, and the detector, pump and filter in lock for the reference spur |
| `benches/lockwin/`, `benches/filter/`, `benches/logic/` | Lock window, loop filter and logic benches |
| `benches/drift/` | Drift bench: the monitor's deck and a characterisation at home and at each far end, then the model's drift cases in both directions |
| `flow/` | The logic's stock OpenROAD flow on sky130hd, its constraints and the script that prints violations and slack |
| `benches/noise/` | Noise bench for the jitter estimate: its own characterisation at the lock point, impulse sensitivity, device noise at the cycle's bias points, pump, filter and edges |
| `benches/vco/` | Oscillator bench: supply pushing at DC and for a tone on one band at vmid, and the tuning gain there |
| `benches/startup/` | Start-up bench: the bias cell and oscillator from enable with hold high, for the tail current's settling |
| `benches/vtmon/` | The vtune monitor's deck, and the configuration of its mismatch sweep |
| `benches/tank/` | Small-signal loop gain of the oscillator in band 15, for the cold corner |
| `benches/loop/` | Loop bench: the two transistor loops from the characterisation's presets, and the model on the same two cases |
| `benches/bank/` | The bank's Q and capacitance at 2 GHz over the 16 codes, on its extraction |
| `benches/crossings/` | The crossing corners and the runner of `make crossings` |
| `benches/vco4/` | The 4 GHz core and bank benches, run by `make vco4` |
| `benches/div2iq/` | The quadrature divider's benches, run by `make div2iq` |
| `benches/dclkmux/` | The clock multiplexer's and varactor switch's benches, run by `make dclkmux` |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests with known answers of every measurement the project writes, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the synthesizer and the drawn bank, the locked limits and the list of open items |
| `mk/` | The Makefile's parts: logic, model, layout, crossings and the sweeps outside CI |
| `doc/` | Datasheet, logic and model notes, design review, design failures, bring-up notes and plots |
