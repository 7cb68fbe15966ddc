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
characterisation runs of the transistor blocks at that corner. Nothing is drawn yet. The drawn bank, the jitter
estimate and the logic's OpenROAD flow are the next parts, and every row that waits for them, or is not met yet, is
listed in `signoff/pending`.

## Results

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors high) and ff_cold (ff,
1.89 V, -40 C, resistors and capacitors low). Each figure names its run and says whether it comes from the
schematic or from the model. The model takes every parameter from the characterisation of the schematic blocks
that the same bench runs at that corner.

Runs:
- CI: the `.ci/run` on a clean clone of the revision before this one's documents, started 2026-12-22 02:53 UTC
  (benches vco, model and spur at all three corners; the run was still going when these tables were written).
- loop-tt: `signoff sim signoff/synth.toml loop --corner tt` on 2026-12-22, 01:53 to 02:26 UTC, on the same
  circuits and benches except two extra preset passes added after it.
- pump: `signoff sim signoff/synth.toml pump --corner C --samples 16`, and lockwin: `signoff sim ... lockwin
  --corner C`, on 2026-12-22 on the same circuits.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.915 | 1.723 | 1.666 | 1.767 | schematic, CI |
| Highest frequency covered (GHz) | at least 2.005 | 2.185 | 2.147 | 2.204 | schematic, CI |
| Least overlap of adjacent bands (%) | at least 30 | 81.3 | 78.3 | 83.8 | schematic, CI |
| Loop bandwidth after trim (MHz) | 1.5 to 2.5 | 1.990 | 1.929 | 1.975 | model, CI |
| Phase margin after trim (deg) | at least 55 | 56.66 | 55.06 | 57.93 | model, CI |
| Lock time, enable to 1 ppm (us) | at most 40 | 31.50 | 31.71 | 30.21 | model, CI |
| Self-test reading against the oscillator bench (%) | at most 0.5 | 0.011 | 0.010 | 0.009 | model, CI |
| Reference spur at 80 MHz (dBc) | at most -42 | -94.8 | -93.8 | -90.2 | schematic, CI |
| Static phase error, worst of 16 samples at three vtune levels (ps) | at most 60 | 41.4 | 54.3 | 31.3 | schematic, pump |
| Transistor loop holds lock, lock_ps (ps) | at most 150 | 63.4 | not run | not run | schematic, loop-tt |
| Model against transistors, phase step (%) | at most 20 | 20.24 | not run | not run | model and schematic, loop-tt |
| Model against transistors, frequency step (%) | at most 20 | 20.82 | not run | not run | model and schematic, loop-tt |
| Supply power in lock, N = 24 (mW) | at most 36 | 11.86 | | | schematic, loop-tt |
| Failed cases of the logic bench, of 80 | 0 | 0 | | | register level |
| Outputs unknown after reset, Icarus | 0 | 0 | | | register level |
| Jitter, 10 kHz to 40 MHz | at most 1.5 ps | open | | | the model has no noise yet |

The project adds rows of its own:

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Least phase margin over the vtune span that calibration can leave (deg) | at least 55 | 53.64 | 54.71 | 53.20 | model, CI |
| Frequency error over the loop's last ten cycles, worse channel (ppm) | at most 160 | 180.1 | not run | not run | schematic, loop-tt |
| Oscillator loop gain, band 15, at ss, 1.71 V, -40 C | at least 2.5 | | 4.47 | | schematic, own deck of the oscillator repair |
| Lock window, reference ahead and divided clock ahead (ns) | 0.7 to 1.5 | 0.91 | 1.31 | 1.00 | schematic, lockwin |

The rows that are not met, and the parts not built, stand in `signoff/pending`. The first three own rows and
both model rows miss by little: the margin over the vtune span is set by the varactor load (1.2 to 1.3 pF near
vmid), which is twice the plan's, and the model's residual difference from the transistors is likely the hold switch,
which lifts vtune 8 to 15 mV above vset when the curves are taken, a cause not yet tested.

Other figures from the CI run's oscillator bench: oscillator gain 133.9 / 137.1 / 122.9 MHz/V near vmid, vtune
load 1.91 pF at 0.35 V and 0.83 pF at VDD - 0.35 V at tt, vtune ripple 200.7 / 150.8 / 274.0 mV peak to peak, and
supply pushing of -243 / -194 / -289 MHz/V at DC and 67 / 86 / 88 MHz/V for a 10 MHz tone (tt / ss_hot /
ff_cold). The loop removes the DC pushing. The tone pushing is still close to the tuning gain, because the tail
current follows VDD through the bias cell's VDD-proportional reference.

![Tuning curves](doc/img/tuning.png)

The tuning curves above come from the first cut's `make vco` at tt and have not been redrawn for the new core. The
plot below comes from the model bench at tt in the CI run: frequency from enable through start-up, band search,
pump trim and close, to within 1 ppm on both channels.

![Acquisition from enable](doc/img/lock_model.png)

![Lock transient](doc/img/lock_n24.png)

The lock transient above is the first cut's N = 24 transistor loop at tt, and has not been redrawn either.

## Running it

The project needs the `signoff` command on PATH, ngspice 45, Verilator 5, Icarus Verilog, g++ and the SKY130 kit
under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the
specification is met, the run ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the model, then runs the characterisation and the two whole transistor loops at the typical corner, with the model comparison. |
| `make check` | Builds the measurement tool, the model and the logic bench, runs their unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make vco` runs the oscillator bench alone at the typical corner, `make logic` runs the logic bench, and
`make plots` remakes the plots in `doc/img/` from the last standalone runs (it needs matplotlib, which the tests do
not install). While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs one bench at one corner.

## Run time

The CI run named above ran on the 8-core development machine with an empty HOME. Under sign-off's eight parallel
jobs, the oscillator bench took 26 to 29 minutes a corner, the model bench about 40 minutes, and the spur bench
about 25 to 40 minutes. The loop bench started 52 minutes in, behind the 48 static-phase samples, and its
characterisation alone took 12 minutes a corner, so the whole run takes far more than the 30 minutes aimed at. The transistor loops alone take about 20 minutes a corner. The whole run's wall time has not
been measured to its end yet; on a machine with 2 cores, expect about three times as long.

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `rtl/` | The logic, one SystemVerilog module a file, top `synth_logic` |
| `model/` | The event-driven C++17 loop model around the Verilated logic, and its unit tests |
| `benches/characterise/` | One script that characterises every block at a corner, run once a corner and shared by the oscillator, model, spur and loop benches |
| `benches/model/`, `benches/spur/`, `benches/lockwin/`, `benches/logic/` | Model, reference spur, lock window and logic benches |
| `benches/vco/` | Oscillator bench: range and overlap from the characterisation's curves, load, ripple, and supply pushing at DC and for a tone |
| `benches/tank/` | Small-signal loop gain of the oscillator in band 15, for the cold corner |
| `benches/loop/` | Loop bench: the two transistor loops from the characterisation's presets, and the model on the same two cases |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests with known answers of every measurement the project writes, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Datasheet, logic and model notes, design review, design failures, bring-up notes and plots |
