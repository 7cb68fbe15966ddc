# boundbandlo

boundbandlo is an integer-N LC frequency synthesizer on SKY130. It is the first local oscillator of a
superheterodyne transceiver and gives 1.920 GHz (N = 24) or 2.000 GHz (N = 25) from an 80 MHz reference, on a
1.8 V supply from -40 to 85 C.

Its oscillator is a complementary cross-coupled LC pair (nfet_01v8_lvt and pfet_01v8 under a pfet_01v8 tail)
across a 2.14 nH coil, tuned coarsely by a 4-bit binary MIM bank and finely by pfet_01v8 MOS varactors. A TSPC 4/5
prescaler with program and swallow counters closes the loop through a tri-state PFD, a replica-matched charge pump
and a passive second-order filter. A bias cell feeds the oscillator tail, the buffer and the pump, and a CML buffer
turns the tank swing into CMOS LO outputs and the divider clock.

```
 ref ──┬──────────►┌─────┐ up,dn ┌──────┐  vtune  ┌───────────────────────────┐     ┌───────────┐ lo_p, lo_n
       │   div ───►│ pfd ├──────►│ pump ├───┬────►│ vco_core, varactors,      ├────►│ lo_buffer ├──────────►
       │    ▲      └─────┘       └──────┘   │     │ capbank, coil across it   │     └─────┬─────┘
       │    │                        ▲   loop_filter                ▲ b0..b3           │ dclk
       │    │                        │ t0..t4, hold                 │                  ├──► fcounter ──► q0..q13
       │    └── divider: prescaler 4/5, counters /6 and swallow ◄───┼──────────────────┘
       │                                                            │
       └──► logic (not built yet): start-up, band search, pump trim, lock detect, registers
```

## Status

This is the first complete loop. Every analog block is a first-cut transistor subcircuit of kit devices (the coil
is an equivalent-circuit model, because the kit has no coil), and the whole loop locks on transistors at every
corner on both channels. Nothing is drawn yet. The logic, the C++ loop model and the layout of the bank are the
next parts, and every row that waits for them is listed in `signoff/pending`.

## Results

Every figure below comes from the schematic, from the benches of `signoff/synth.toml` as `signoff run` ran them on
a clean clone on 2026-12-21 (the run timed below). The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V,
85 C, resistors and capacitors high) and ff_cold (ff, 1.89 V, -40 C, resistors and capacitors low).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest frequency covered | at most 1.915 GHz | 1.753 | 1.669 | 1.830 | vco |
| Highest frequency covered | at least 2.005 GHz | 2.169 | 2.092 | 2.240 | vco |
| Least overlap of adjacent bands | at least 30 % | 61.9 | 54.7 | 68.5 | vco |
| Static phase error, worst of 16 mismatch samples | at most 60 ps | 18.3 | 29.8 | 20.0 | pump |
| Transistor loop holds lock (lock_ps) | at most 150 ps | 86.0 | 112.5 | 109.3 | loop |
| Supply power in lock, N = 24 | at most 36 mW | 10.99 | 9.09 | 13.37 | loop |
| Bandwidth, phase margin, lock time, jitter, spur, self-test | | open | open | open | model, spur (not built) |
| Model against transistors | at most 20 % | open | open | open | loop (no model yet) |

The vco bench also prints the load that the varactors put on vtune: 0.89 pF at 0.35 V and 0.53 pF at
VDD - 0.35 V at tt, more than the 0.15 to 0.5 pF that the loop filter was planned for. The filter is kept at
46 kOhm and 12 pF until the model can set it.

The loop bench starts each whole transistor loop from a preset band, pump code 16 and vtune, found by its own
band search and tuning run at the same corner. The N = 24 loop starts 200 ps from lock. The N = 25 loop starts
20 ps from lock and takes a +1000 ppm reference step at 50 ns. Both run 500 ns
with trap and a 10 ps step. lock_ps is the largest phase error over the last ten reference cycles, the worse of
the two loops.

![Tuning curves](doc/img/tuning.png)

The tuning curves above come from `make vco` at tt on the schematic. The lock transient below comes from
`make loop` at tt on the schematic (the N = 24 loop). The first reference edge, 200 ps ahead of the first divider
edge, is not plotted, because the measurement needs a whole reference period around each edge.

![Lock transient](doc/img/lock_n24.png)

Not estimated yet: random jitter and phase noise (they need the model, .noise and the impulse sensitivity), the
reference spur, the bandwidth and phase margin after trim, and the lock time from enable. The block benches at the
crossings of the ranges (slow and cold, fast and hot at low supply) were run for the oscillator and the divider
only, outside sign-off, and are listed as open.

## Running it

The project needs the `signoff` command on PATH, ngspice 45, g++ and the SKY130 kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. Until every row of the specification is met, the run
ends SIGNOFF OPEN, with every open item listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Runs the two whole transistor loops at the typical corner and prints lock_ps, power_mw and the chosen bands. |
| `make check` | Builds the measurement tool, runs its unit tests under pytest, and runs `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make vco` runs the oscillator bench alone at the typical corner, and `make plots` remakes the plots in
`doc/img/` from the last standalone runs (it needs matplotlib, which the tests do not install). While you design, `signoff sim signoff/synth.toml BENCH --corner tt` runs
one bench at one corner.

## Run time

`.ci/run` on a clean clone of this revision, on the 8-core development machine with an empty HOME, took 20 minutes
of wall time on 2026-12-21: under a minute to build and test, and 19 minutes 52 seconds for `signoff run` on
`signoff/synth.toml` (129 CPU-minutes). The loop bench ran its three corners side by side, each with its two
transistor loops as their own ngspice processes, and set 45 minutes as its limit. On a machine with 2 cores, expect
about three times as long.

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and the parents `divider` and `synth` |
| `benches/vco/` | Oscillator bench: every band at vmid and at the ends of the vtune window |
| `benches/loop/` | Loop bench: characterisation, then the two transistor loops |
| `benches/divider/`, `benches/pump/` | Block benches used while designing |
| `benches/behavioural/` | Behavioural stand-ins used to close the loop first; never part of the IP |
| `tools/measure/` | C++ measurement tool (phase error, frequency, band coverage) |
| `tests/` | pytest unit tests of the measurement tool with known answers |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design failures and plots |
