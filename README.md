# wacmd

wacmd is the fabric-clock PLL of a network-on-chip switch on SKY130 at 1.8 V: a subharmonically
injection-locked ring PLL that multiplies a 100 MHz reference by N = 5 to 7.5 in half steps
(500 to 750 MHz), built to survive aggressors on the fabric supply. The ring is four differential
latch delay stages on a quiet rail (VRING); each reference edge makes one short pulse that shorts
stage 1's outputs and realigns the ring, and a PLL holds the ring's free-running frequency at
N x 100 MHz so that the injection corrects little.

This is release 0.1: the whole loop in first-cut SKY130 transistors (nine leaf blocks, one
hand-written SPICE subcircuit each in cells/), closed at N = 7.5, with a bench for each block.

```
 VDD ─► wacmd_bias ─► VRING (quiet ring rail), IREF ───────────────────────────────┐
 REF ─┬─► wacmd_inj ──INJ (~100 ps pulse)──► wacmd_ring ──O3P/O3N──► wacmd_obuf ─► CLKOUT
      │     └─REFD (REF + replica delay)        ▲  4 latch stages + shadow stage   (gated)
      │           ▼                             │  SHP/SHN (shadow of stage 1) ──► wacmd_div ─► DIV
      │     wacmd_pfd ─UP/DN─► wacmd_cp ─► wacmd_lpf ─CTRL─┤                                   │
      │        ▲  └─PHERR (phase window)         ▲            └─► wacmd_trk ─VTRK─► ring       │
      │        └──────────────────────────────── DIV ◄──────────────────────────────────────┘
      └─► logic (release 0.2): band, D, enables, trim; sees DIV and PHERR
```

## Results

RESULTS_TABLE

## Run it

On a fresh machine of this project's kind (Python 3.11, ngspice and `signoff` on the PATH, the
SKY130 kit under $PDK_ROOT), from the project's root:

    make loop     # set-up, then the closed loop at N = 7.5, tt: prints the loop's figures and
                  # writes the lock transient, docs/plots/loop_lock.png
    make test     # set-up, then pytest, the whole sign-off and the pending list

Both install the Python packages of requirements.txt first (`make setup`). `make test` is what
CI runs (.ci/run). One bench at one corner while designing: `make sim BENCH=ring CORNER=tt`.

RUN_TIME

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`): `make test`
runs `signoff run signoff/wacmd.toml`, which compares the locked limits
(signoff/wacmd.limits.toml) with the specification's own copy itself, runs every bench at every
corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off:
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which
CI prints; SIGNOFF FAIL fails CI.

## Layout of the project

| Folder | What |
|---|---|
| cells/ | the nine leaf blocks, kit devices only, each size's reason beside it; wacmd_pll.spice ties them |
| benches/ | one bench a block (Python command benches writing plain ngspice decks), the loop and ripple benches, benches/wacmd/ (running ngspice, measuring waveforms), benches/behavioural/ (ideal blocks for closing the loop before the transistors) |
| signoff/ | wacmd.toml (the configuration), wacmd.limits.toml (locked), benches/BLOCK.toml (each block's bench and rows), pending |
| tests/ | pytest: the measurements on known waveforms (tests/cases/), the leaf-cell rule, the bench runner's failures |
| docs/ | design-notes.md (each design failure, its cause and fix), review.md (the design review's findings and their runs), plots/ |
