# Iglint

Iglint is a duty-cycled local oscillator IP for the wake-up receiver of a wearable health patch, on SKY130 1.8 V devices. Its resonator is a pair of grounded gyrator active inductors with kit MIM capacitors, so it needs no spiral coil. It must reach full, settled swing within 40 ns of enable in either of two pin-selected ranges, 400 to 450 MHz and 860 to 930 MHz, from 1.62 to 1.98 V and 0 to 70 °C. Range, a 3-bit coarse code, enable and a 0.3 to 1.5 V fine-tune voltage are pins, and the IP has no logic.

```
            IREF   CODE[2:0]  VTUNE                       BAND
              |        |        |                           |
          +---v--------v--------v---+  IGYR   +-------------v-------------+
   EN --->|  biasgen                |-------->|  resonator                |
    |     |  reference, 3-bit DAC,  |  IREP   |  CS-CG gyrator a side,    |
    |     |  fine-tune V-to-I       |-------->|  MIM on three nodes,      |
    |     +------------+------------+         |  banks added when BAND=0  |
    |     INEG, IFIX   |    IBUF              +------+-------------+------+
    |     +------------v--+   |      +---------------v-------------v------+
    +---->|  faststart    |   +----->|  neggm: AC-coupled cross-coupled  |
          |  EN pulse,    |   |      |  pair, amplitude loop on its tail |
          |  kick, clamps |   |      +-----------------------------------+
          +---------------+   |                  | TANKP, TANKN
                              |   +--------------v--------------------+
                              +-->|  cmlbuf: two limiting CML stages  |---> LOP, LON
                                  +-----------------------------------+
```

## Design

Each side of the resonator is a grounded gyrator. A PMOS source feeds the tank node (A). A common-gate NMOS (M2) runs from A through R2 to node B, and a common-source NMOS (M1) with R1 under it has its drain at B and its gate at A through the series resistor RF. The loop has exactly one inversion, so it sets its own DC levels, and the stack holds only one gate-source drop, so it fits 1.62 V. RF and the gate capacitance add loop delay, which lifts the tank Q from about 1 to between 2 and 6. The common-gate gate VCG comes from a replica, and a constant 40 uA (IREP) in the replica's bottom resistor holds M1's drain-source voltage near 0.19 V at every code. BAND = 0 switches in a bank on A, on M1's gate and on B, each sized to its node's high-band capacitance.

biasgen copies IREF into IGYR as an offset, one unit a code step and a fine-tune share. In its DC bench at tt (`signoff sim benches/blocks.toml biasgen_mismatch --corner tt --samples 0`, schematic) IGYR runs from 25.2 to 59.8 uA at code 0 and from 139.3 to 172.8 uA at code 7 as VTUNE goes from 0.3 to 1.5 V, about 16 uA a code step. Its cascode gate lines are driven by unity-gain amplifiers from their references and precharged during the enable pulse, so its outputs settle within 15 ns at every corner in its block bench.

The cross-coupled pair's gates are AC coupled, because the active inductor conducts Gm1 at DC and a DC-coupled pair would latch. Their bias VBN comes from a copy of M1 at six times its density, so it sits 0.11 to 0.25 V above the tank's DC level and the pair keeps its headroom at every code. A proportional amplitude loop sets the tail. Two followers on the pair's gates are compared with a replica biased from VBN, the gates' DC level, a preamplifier with a gain of about 2.5 drives a steering pair, and the share that the steering pair sends into the tail's diode sets both the tail and the PMOS returns, which are copies of the same diode current, so the gyrators' DC currents do not move. The start current is 3 IFIX plus 0.5 INEG, where IFIX is a 20 uA sink from biasgen's reference that does not grow with CODE. faststart pulls TANKN down a little and precharges VCG and PCAS for about 12 ns after EN rises (tt), so the kick is released once neggm's tail is on, and it clamps every bias line in sleep. The CML buffer limits, so its swing is set by its own tail and loads.

The resonator and neggm are drawn by `layout/core.tcl` (DRC and LVS clean, capacitance-only extraction), and every row simulates their extracted netlists.

![Resonator layout](doc/layout_resonator.png)

![neggm layout](doc/layout_neggm.png)

The architecture's review and its outcome are in `doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| EN | input | CMOS | 1 runs, 0 sleeps. EN must stay low for at least 15 ns before each wake, while faststart's delay nodes reset. After a shorter sleep the enable pulse is cut short or missing, so the tank gets no kick and VCG and PCAS no precharge, and start-up can miss 40 ns |
| BAND | input | CMOS | 0 selects 400 to 450 MHz, 1 selects 860 to 930 MHz. BAND must be set while EN is low, at least 200 ns before EN rises, because the high band's bank nodes charge through weak pull-ups. A change from 0 to 1 made together with EN, or while running, settles well after 40 ns |
| CODE0 to CODE2 | input | CMOS | coarse code, CODE2 is the MSB |
| VTUNE | input | 0.3 to 1.5 V | fine tune, frequency rises with VTUNE |
| IREF | input | 10 uA into the pin | reference current from a source that turns on with EN, with no more than 0.2 pF at the pin, as in the testbenches. At each wake the 10 uA itself charges the pin up from near 0 V, so a source with more capacitance, such as a pad, fails the 40 ns start-up |
| LOP, LON | output | CML | LO to the mixer's switch gates, 100 fF a side |

## Results

The figures below come from the CI run of commit 867b11c on a clean clone with an empty HOME and nothing beside it (`.ci/run`, 1559 s on 8 cores). The resonator and neggm are simulated from their extracted layouts (capacitance only) and biasgen, faststart and cmlbuf from their schematics. That run ended in SIGNOFF FAIL only because the swing_mismatch row, which gave no value in two samples, was not yet on the pending list. The list was corrected in the commit that follows, with no change to the design. Rows still open are listed in `signoff/pending` with their reasons.

| Figure | Limit | Worst over the five corners | Where |
|---|---|---|---|
| Output swing after wake, mVpp | 300 min | 497 | ff_cold, high band |
| Start-up, ns | 40 max | 35.4 (12.7 at best) | ss_hot, low band |
| Start-up, stretch, ns | 20 max | 35.4, 22 of 50 cases over | ss_hot, low band |
| Bias within 1%, ns | 40 max | 39.1 | ss_hot, low band |
| Low band, lowest frequency, MHz | 400 max | 387 | ff_cold |
| Low band, highest frequency, MHz | 450 min | 488 | ss_hot |
| High band, lowest frequency, MHz | 860 max | 779 | ff_cold |
| High band, highest frequency, MHz | 930 min | 1069 | ss_hot |
| Smallest overlap of adjacent codes, MHz | 0 min | 6.0 | ss_hot, low band |
| Flatness, dB | 3 max | 1.75 | tt, high band |
| Run current, tt, mA | 4 max | 2.97 | high band |
| Sleep current, ff_hot, uA | 1 max | 0.76 | |
| Model against transistor frequency, % | 5 max | 1.8 | ss_cold, high band |
| Phase noise at 1 MHz, stretch, dBc/Hz | -90 max | -88.2 | ff_hot, high band |
| Tank compression at the settled swing, % (own row) | 10 max | 159 | ss_cold, high band, code 0 |

- The coverage margins are 3.3% at the low band's bottom (ff_cold) and 8.4% at its top (ss_hot), and 9.4% and 15.0% in the high band, against the plan's 8%. The mismatch of the bias chain (doc/mismatch.md) still needs more than these margins.
- Two of the eight mismatch samples of the low band at tt give no value, because the points at codes 1 and 2 and VTUNE = 0.3 V still drift while the amplitude loop settles.
- The amplitude loop holds the swing well above the gyrator's linear range at low codes, so row tank_linear stays open (design review B2 to B5).
- The core bench at tt (`signoff sim signoff/iglint_core.toml core --corner tt`, code 4 at VTUNE = 0.9 V with ideal bias) runs at 1554 MHz in the high band and 643 MHz in the low band on the schematics of the resonator and neggm (`--schematic`), and at 1177 and 564 MHz on their extracted layouts.
- iglint_core passes DRC, LVS and core_startup at every corner, and the planted LVS fault is caught. The planted tail fault of neggm is not caught yet (see signoff/pending).
- The wake bench holds the EN and BAND rows of the Pins table at the two 1.62 V corners (`signoff sim signoff/iglint.toml wake --corner ss_hot`, and `--corner ss_cold`, extracted core). In band 0 at code 1 and VTUNE = 1.5 V the IP wakes a second time after 60 ns awake. After 15 ns of sleep it settles in 30.2 ns at ss_hot and 29.2 ns at ss_cold, and after 5 ns of sleep in 41.5 and 40.5 ns, which fails the start-up row. In band 1, with BAND raised 200 ns before EN, it settles in 29.1 and 22.6 ns.
- Crossings are recorded in doc/crossings.md, and the 50-seed mismatch run in doc/mismatch.md. Both were made before the last merge and are listed as open.

## Use

Two commands set up a fresh machine and run everything. `signoff`, ngspice and xschem must be on the PATH (they are on this team's machines), and the kit must be under `$PDK_ROOT`.

```
make wake        # installs the Python packages, builds the netlists, wakes the IP at tt in both bands
.ci/run          # the whole check: netlists, tests (make check), then signoff run
```

`make check` is what `.ci/run` calls. It runs the measurement tests, then `signoff run signoff/iglint.toml`, prints `signoff/pending` and the run time, and ends on the sign-off verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. `make gyrator_ac`, `make tuning` and `make sleep` run one bench at tt. Longer runs are make targets whose results are recorded by hand: `make stability` (gyrator Q and the amplitude step), `make crossings` (doc/crossings.md), `make biasgen_block` (the bias generator into its own loads at every corner and crossing), `make biasgen_mismatch` and `make mismatch_50` (50 fixed seeds at tt and at the coverage edges).

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics (biasgen, resonator, neggm, faststart, cmlbuf) |
| `spice/iglint.spice` | hand-written top level with wire-load estimates |
| `benches/` | ngspice testbenches, and `benches/blocks/` for block benches |
| `iglint/` | measurement posts and the equivalent-RLC model |
| `tests/` | pytest tests of the measurement and model code, inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |

Python 3 with numpy and pytest is needed (`requirements.txt`).
