# Bias currents under mismatch

These figures come from `make biasgen_mismatch JOBS=1` at commit d35fc45: 50 fixed seeds at tt, schematic biasgen with neggm, faststart and cmlbuf from their schematics and the resonator from its extracted layout, EN held high and each code swept at both ends of VTUNE. No sample failed.

| Output | Nominal, uA | Mean, uA | Sigma, % |
|---|---|---|---|
| IGYR, code 0, VTUNE = 0.3 V | 21.12 | 21.36 | 10.7 |
| IGYR, code 0, VTUNE = 1.5 V | 37.69 | 37.65 | 8.2 |
| IGYR, code 4, VTUNE = 0.3 V | 61.80 | 61.60 | 8.2 |
| IGYR, code 4, VTUNE = 1.5 V | 78.32 | 77.82 | 7.2 |
| IGYR, code 7, VTUNE = 0.3 V | 92.10 | 91.55 | 7.9 |
| IGYR, code 7, VTUNE = 1.5 V | 108.55 | 107.69 | 7.1 |
| IBUF | 20.22 | 19.82 | 9.3 |
| IREP | 40.74 | 39.82 | 7.9 |
| IFIX | 19.97 | 19.55 | 8.3 |

INEG's sigma is within 0.15 points of IGYR's at every code, because both are copies of SUM. The nominal column is the same bench with `--samples 0`.

The worst step margin, IGYR at the top of one code over IGYR at the start of the next, is 1.27% (sample 49), against 6.97% without mismatch. No sample left a gap between codes.

## What moves the currents

- Every output spreads by 7 to 11%, and the outputs of one sample move together (correlation 0.3 to 0.9 between IGYR, IBUF, IREP and IFIX). The shared part is the reference unit MR, which every unit copies.
- Divided by IFIX, which shares only MR with the others, IGYR at code 0 still spreads by 10.5% and at code 7 by 5.6%. The rest comes from the units themselves (W=4 um, L=0.35 um, LVT, 10 uA each, near weak inversion, where a threshold offset moves the current most) and, at code 0, from the fine-tune offset at VTUNE = 0.3 V, which is the difference of two 10 uA branches (MNR against the copy through MTD and MTS).
- The fine-tune span (IGYR at 1.5 V less IGYR at 0.3 V, code 0) is 16.3 uA with a sigma of 1.7 uA.

## Frequency under mismatch

These figures come from `make mismatch_50 JOBS=2` at commit ea69f01: 50 fixed seeds, the resonator from its extracted layout and the other blocks (neggm too) from their schematics, with the bias generator and code plan of that commit (10 uA code units). They predate the drawn neggm, the faster bias generator and the re-centred code plan, so they show what moves the frequency rather than where it is now.

| Point, tt | Band 0 mean, MHz | Band 0 sigma, % | Band 1 mean, MHz | Band 1 sigma, % |
|---|---|---|---|---|
| Code 0, VTUNE = 0.3 V | 246.0 | 9.2 | 448.4 | 9.2 |
| Code 0, VTUNE = 1.5 V | 344.9 | 6.3 | 631.3 | 6.2 |
| Code 4, VTUNE = 0.3 V | 441.0 | 4.6 | 807.5 | 4.6 |
| Code 4, VTUNE = 1.5 V | 483.9 | 3.8 | 885.2 | 3.7 |
| Code 7, VTUNE = 0.3 V | 513.6 | 3.5 | 939.6 | 3.5 |
| Code 7, VTUNE = 1.5 V | 540.6 | 2.9 | 988.4 | 2.9 |

- The worst overlap of adjacent codes is -0.76% in band 0 and -0.79% in band 1 (sample 47), so one sample leaves a gap, against the plan's 1%. The worst pairs at codes 3 to 4 and 6 to 7 keep 0.53 to 0.78%.
- One band 1 sample (10) did not settle its frequency at code 0 and 0.3 V within the window (0.90% between the halves), so it gives no value there.
- At the coverage edges, ff_cold at code 0 and 0.3 V reads a mean of 329.5 MHz with 8.4% sigma in band 0 (highest 405.2 MHz, sample 34) and 586.4 MHz with 8.6% in band 1 (highest 718.5 MHz). Four band 1 samples (10, 20, 38 and 48) do not oscillate there. ss_cold at code 7 and 1.5 V reads 456.2 MHz with 2.6% sigma in band 0 (lowest 437.8 MHz) and 859.6 MHz with 2.5% in band 1 (lowest 825.4 MHz).

The frequency sigma follows IGYR's sigma in the table above: their ratio is 0.86 at code 0 and 0.3 V, where the gyrator's devices run near weak inversion and the frequency moves almost in proportion to the current, and 0.41 at code 7 and 1.5 V. The low-current end of the bias chain is therefore what moves the frequency most, and the 1.5% target needs the DAC units and the reference unit at several times their present area, or a code 0 that runs at a higher current. That is open and listed in signoff/pending.
