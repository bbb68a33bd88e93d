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

The oscillator's frequency under mismatch (`make mismatch_50`) is not recorded yet.
