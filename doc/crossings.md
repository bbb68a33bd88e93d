# Crossings

The specification's ranges allow process, temperature, supply and passives to combine in ways that the five corners do not cover. We run each block's shortest bench once at four crossings with `make crossings` (benches/corners.toml), outside CI.

| Crossing | Process | Temperature | VDD | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 0 C | 1.62 V | low |
| ss_hot_lowrc | ss | 70 C | 1.62 V | low |
| ff_cold_highrc | ff | 0 C | 1.98 V | high |
| ff_hot_lowv_highrc | ff | 70 C | 1.62 V | high |

## Run of commit 6a8a3c2

Resonator and neggm are simulated from their extracted layouts (capacitance only), and biasgen, faststart and cmlbuf from their schematics. The wake bench runs the high band only in this configuration. The same benches were run with `signoff sim benches/corners.toml cmlbuf_stability wake --corner CROSSING -j 2`.

The buffer alone (cmlbuf_stability, its inputs held through the resonator's impedance) stays stable at every crossing. Its smallest input conductance from 0.1 to 3 GHz is positive, and a kick into the tank leaves no ringing.

| Crossing | Smallest input conductance, uS | Output ring after the kick, mVpp |
|---|---|---|
| ss_cold_lowrc | 5.66 | 0.00001 |
| ss_hot_lowrc | 5.99 | 0.00001 |
| ff_cold_highrc | 2.57 | 0.0043 |
| ff_hot_lowv_highrc | 5.89 | 0.0039 |

The wake settles late at code 0 at three of the four crossings, against the 40 ns of row startup. Every case reaches a settled swing above 590 mVpp at the output.

| Crossing | Code 0, 0.3 V | Code 0, 0.9 V | Code 4, 0.9 V | Code 7, 0.9 V | Code 7, 1.5 V | Worst bias settling |
|---|---|---|---|---|---|---|
| ss_cold_lowrc | 51.9 ns | 41.4 ns | 32.8 ns | 30.0 ns | 29.9 ns | 38.4 ns |
| ss_hot_lowrc | 86.2 ns | 56.5 ns | 32.0 ns | 29.2 ns | 30.1 ns | 37.0 ns |
| ff_cold_highrc | 25.9 ns | 20.6 ns | 13.9 ns | 14.3 ns | 14.2 ns | 28.2 ns |
| ff_hot_lowv_highrc | 49.1 ns | 35.0 ns | 21.2 ns | 18.8 ns | 18.7 ns | 29.4 ns |

Tank compression at the settled swing reads 7.0 to 24.5% over the twenty cases, against the 10% of row tank_linear. The misses have the same causes as at the corners: the amplitude loop cuts the tail after the kick at code 0 and the swing regrows slowly, and the bias generator settles in about 30 to 38 ns. Both are listed in signoff/pending.
