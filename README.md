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
    |          INEG    |    IBUF              +------+-------------+------+
    |     +------------v--+   |      +---------------v-------------v------+
    +---->|  faststart    |   +----->|  neggm: AC-coupled cross-coupled  |
          |  EN pulse,    |   |      |  NMOS pair, cascode PMOS returns  |
          |  kick, clamps |   |      +-----------------------------------+
          +---------------+   |                  | TANKP, TANKN
                              |   +--------------v--------------------+
                              +-->|  cmlbuf: two limiting CML stages  |---> LOP, LON
                                  +-----------------------------------+
```

## Design

Each side of the resonator is a grounded gyrator. A PMOS source feeds the tank node (A). A common-gate NMOS (M2) runs from A through R2 to node B, and a common-source NMOS (M1) with R1 under it has its drain at B and its gate at A through the series resistor RF. The loop has exactly one inversion, so it sets its own DC levels, and the stack holds only one gate-source drop, so it fits 1.62 V. RF and the gate capacitance add loop delay, which lifts the tank Q from about 1 to between 2 and 6. The common-gate gate VCG comes from a replica, and a constant 40 uA (IREP) in the replica's bottom resistor holds M1's drain-source voltage near 0.19 V at every code. BAND = 0 switches in a bank on A, on M1's gate and on B, each sized to its node's high-band capacitance.

The cross-coupled pair's gates are AC coupled, because the active inductor conducts Gm1 at DC and a DC-coupled pair would latch. Its tail is 2.25 INEG (3.25 INEG in the low band), with cascoded PMOS sources returning the pair's current to the tank so that the gyrator's currents do not move. faststart pulls TANKN low and precharges VCG for about 6 ns after EN rises, so the tank starts from a large asymmetric state, and it clamps every bias line in sleep. The CML buffer limits, so its swing is set by its own tail and loads.

The architecture's review and its outcome are in `doc/design_review.rst`, and the failures met on the way are in `doc/failures.md`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| EN | input | CMOS | 1 runs, 0 sleeps |
| BAND | input | CMOS | 0 selects 400 to 450 MHz, 1 selects 860 to 930 MHz |
| CODE0 to CODE2 | input | CMOS | coarse code, CODE2 is the MSB |
| VTUNE | input | 0.3 to 1.5 V | fine tune, frequency rises with VTUNE |
| IREF | input | 10 uA into the pin | reference current, present only while EN is high |
| LOP, LON | output | CML | LO to the mixer's switch gates, 100 fF a side |

## Results

All figures below come from the schematic (xschem netlists with estimated wire loads, no layout), in one `signoff run signoff/iglint.toml` of this design (its spec check took 31 minutes on 8 cores), unless the row says otherwise. Rows still open are listed in `signoff/pending` with their reasons.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output swing after wake, worst of five wakes, mVpp | 300 min | 731 | 916 | 920 | 523 | no value |
| Start-up, worst of five wakes, ns | 40 max | 30.7 | 34.3 | 42.3 | 27.9 | no value |
| Bias within 1%, worst of five wakes, ns | 40 max | 25.7 | 38.8 | 32.8 | 20.0 | no value |
| Low band, lowest and highest frequency, MHz | 400 max, 450 min | 283 to 542 | 258 to 456 | 224 to 458 | 375 to 752 | no value |
| High band, lowest and highest frequency, MHz | 860 max, 930 min | 615 to 1081 | 505 to 735 | 469 to 758 | 807 to 1559 | no value |
| Smallest overlap of adjacent codes, MHz (low, high band) | 0 min | 11.9, 19.3 | 1.1, 1.8 | 4.0, 4.5 | 24.7, 45.5 | no value |
| Model against transistors, code 4, VTUNE 0.9 V, % (low, high band) | 5 max | 4.5, 1.5 | 3.4, 0.3 | 0.2, 0.4 | 4.6, 1.5 | 2.6, 0.7 |
| Phase noise at 1 MHz, model estimate from .noise, dBc/Hz (high band) | -90 max, stretch | -95.1 | -98.5 | -97.0 | -91.9 | -88.3 |

- Run current, high band, tt: 2.19 mA at most over the 24 tuning points (limit 4 mA).
- Sleep current, ff_hot, 1.98 V, 70 °C: 0.49 uA (low band) and 0.55 uA (high band), averaged over the last 5 us of 60 us with EN low (limit 1 uA).
- Swing under mismatch (eight seeds at tt): 569.9 mVpp at the worst tuning point (limit 300 mVpp). Flatness is under 0.5 dB at every code that was measured (limit 3 dB).
- ff_hot gives no value because the oscillator does not start at code 0 with VTUNE = 0.3 V in the high band, still grows at 160 ns in the low band, and stops at code 5 with VTUNE = 1.5 V in the low band's tuning sweep.
- The high band misses 930 MHz at both slow corners, because the tank swing (up to 1.3 Vpp differential) compresses the gyrator at the top codes.
- The model's transistor reference is the oscillator core under ideal bias currents, and its describing-function correction takes the swing from that transient (see `signoff/pending`).

Frequency plan, from the same run (wake bench, code 4 and VTUNE = 0.9 V, schematic):

| | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| High band, MHz | 951 | 707 | 704 | 1261 |
| Relative to tt | 1 | 0.74 | 0.74 | 1.33 |
| Low band, MHz | 462 | 447 | 410 | 597 |

The gyrator itself was measured by `make gyrator_ac` at tt (the gyrator_ac bench, schematic, port impedance of one side with ideal bias currents). It gives r = 0.41 as the mean ratio of the low band's resonance to the high band's over IGYR = 15 to 140 uA, and slopes of ln f against ln IGYR of alpha = 0.47 (high band) and 0.48 (low band). The oscillator's own slope is lower (0.35 to 0.4 in the wake bench), because the swing compresses the gyrator. With alpha near 0.4, the current span that the frequency plan needs (a factor of 1.97 in frequency) is about 5.4, so N0 = 2 units was chosen: IGYR runs from 20 uA (code 0, VTUNE = 0.3 V) to about 105 uA (code 7, VTUNE = 1.5 V), a span of 5.3.

## Use

Two commands set up a fresh machine and run everything. `signoff`, ngspice and xschem must be on the PATH (they are on this team's machines), and the kit must be under `$PDK_ROOT`.

```
make wake        # installs the Python packages, builds the netlists, wakes the IP at tt in both bands
.ci/run          # the whole check: netlists, tests (make check), then signoff run
```

`make check` is what `.ci/run` calls. It runs the measurement tests, then `signoff run signoff/iglint.toml`, prints `signoff/pending` and the run time, and ends on the sign-off verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. `make gyrator_ac`, `make tuning` and `make sleep` run one bench at tt.

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics (biasgen, resonator, neggm, faststart, cmlbuf) |
| `spice/iglint.spice` | hand-written top level with wire-load estimates |
| `benches/` | ngspice testbenches, and `benches/blocks/` for block benches |
| `iglint/` | measurement posts and the equivalent-RLC model |
| `tests/` | pytest tests of the measurement and model code, inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |

Python 3 with numpy and pytest is needed (`requirements.txt`).
