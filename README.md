# wacmd

wacmd is the fabric-clock PLL of a network-on-chip switch on SKY130 at 1.8 V: a subharmonically
injection-locked ring PLL that multiplies a 100 MHz reference by N = 5 to 7.5 in half steps
(500 to 750 MHz), built to survive aggressors on the fabric supply. The ring is four differential
latch stages on a quiet rail (VRING); each reference edge makes one short pulse that shorts
stage 1's outputs and realigns the ring, and a PLL holds the ring's free-running frequency at
N x 100 MHz so that the injection corrects little. The logic (rtl/, SystemVerilog) powers it
up, searches the band, acquires, turns injection on, declares lock and watches for its loss.

This is release 0.2: the nine leaf blocks in SKY130 transistors (one hand-written SPICE
subcircuit each in cells/, kit devices only), the logic, the edge-by-edge loop model (model/)
with its parameters measured on the transistors at each corner, cocotb on Icarus closing the
logic around the model, and a bench for each block and for the whole loop. Not built yet: the
logic through the OpenROAD flow and the ring's layout (releases 0.3 and 1.0), the datasheet;
signoff/pending lists each, with every figure not yet met.

```
 VDD ─► wacmd_bias ─► VRING (quiet ring rail), IREF ───────────────────────────────┐
 REF ─┬─► wacmd_inj ──INJ (~100 ps pulse)──► wacmd_ring ──O3P/O3N──► wacmd_obuf ─► CLKOUT
      │     └─REFD (REF + replica delay)        ▲  4 latch stages + shadow stage   (gated)
      │           ▼                             │  SHP/SHN (shadow of stage 1) ──► wacmd_div ─► DIV
      │     wacmd_pfd ─UP/DN─► wacmd_cp ─► wacmd_lpf ─CTRL─┤                                   │
      │        ▲  └─PHERR (phase window)         ▲            └─► wacmd_trk ─VTRK─► ring       │
      │        └──────────────────────────────── DIV ◄──────────────────────────────────────┘
      └─► logic (rtl/): BAND, D, CP_EN, PRESET, INJ_EN, TRIM, CLK_EN; sees DIV, PHERR, CTRL_HI/LO
```

## Results

RESULTS_INTRO

<!-- results: written by doc/results_table.py from the run named below -->
<!-- end of results -->

RESULTS_AFTER

## Run it

On a fresh machine of this project's kind (Python 3.11, ngspice, Icarus Verilog, Yosys and
`signoff` on the PATH, the SKY130 kit under $PDK_ROOT), from the project's root:

    make loop     # set-up, then the loop bench at N = 7.5, tt: prints the loop's figures and
                  # writes the lock transient, doc/plots/loop_lock.png
    make test     # set-up, then pytest, the whole sign-off and the pending list

Both install the Python packages of requirements.txt first (`make setup`). `make test` is what
CI runs (.ci/run). One bench at one corner while designing: `make sim BENCH=ring CORNER=tt`.
Outside CI: `make crossings` (the block benches at the crossings of the corners, results in
doc/crossings.md) and `make plots` (the ring's tuning curves).

RUNTIME

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`): `make test`
runs `signoff run signoff/wacmd.toml`, which compares the locked limits
(signoff/wacmd.limits.toml, signoff/ring.limits.toml) with the specification's own copies
itself, runs every bench at every corner, judges each row and plants the three faults listed
in signoff/wacmd.toml in copies of the project. Its last line is the verdict, and only SIGNOFF
PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints; SIGNOFF FAIL fails CI.

## Layout of the project

| Folder | What |
|---|---|
| cells/ | the nine leaf blocks, kit devices only, each size's reason beside it; wacmd_pll.spice ties them |
| rtl/ | the logic: sequencer, band search, lock and loss detectors, crossings, registers |
| model/ | the edge-by-edge loop model (wacmd_model), its linear analysis and jitter estimate |
| benches/ | one bench a block, the loop, ripple, start-up, aim, model and agree benches (Python command benches writing plain ngspice decks), benches/wacmd/ (running ngspice, measuring, fitting), benches/behavioural/ (the settle run's phase-domain ring and its logic wrapper) |
| signoff/ | wacmd.toml (the configuration), the locked limits, benches/BLOCK.toml (each bench and its rows), crossings.toml, pending |
| tests/ | pytest (measurements on known waveforms in tests/cases/, the leaf-cell rule, the bench runner, the model), tests/logic/ (cocotb), tests/faults/ (the planted faults) |
| doc/ | blocks.md (ports and budgets), benches.md (how each bench measures), design-notes.md, design_review.rst (the review table), crossings.md, plots/, results_table.py |
