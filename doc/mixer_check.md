# Mixer transient check

The mixer with its LO generator is simulated in transient at a 2 MHz IF for 3 mismatch samples at the typical corner, each at the trim code that the time-averaged model picks for that sample. The image rejection from the transient's I and Q phasors is printed beside the model's figure for the same devices (the same netlist and seed). The row irr_tran asks for 35 dB or more in transient. The nominal circuit, with no mismatch, is run the same way at every corner. You can repeat both with `make mixer-check`, which rewrites this page.

## Mismatch samples at typical

| Seed | Code | Transient | Model | Transient less model | Model at mid code |
|---|---|---|---|---|---|
| 1 | 5 | 51.05 dB | 53.95 dB | -2.90 dB | 47.13 dB |
| 2 | 0 | 51.66 dB | 49.34 dB | +2.32 dB | 37.60 dB |
| 3 | 9 | 53.54 dB | 51.66 dB | +1.88 dB | 50.72 dB |

## Nominal circuit at every corner

| Corner | Code | Transient | Model |
|---|---|---|---|
| typ | 8 | 78.75 dB | 97.11 dB |
| slow | 8 | 67.80 dB | 92.95 dB |
| cold | 8 | 77.65 dB | 92.32 dB |
| fast | 8 | 79.25 dB | 102.49 dB |
| hot | 8 | 78.72 dB | 102.55 dB |

## Runs

The figures are from the schematic, run on 2026-12-25 06:19 UTC:

- `signoff sim signoff/sickle.toml mixer_tran -j 2 --corner typ --samples 3 --out build/mixer-check/samples`, 13.3 CPU-minutes
- `signoff sim signoff/sickle.toml mixer_tran -j 2 --corner typ,slow,cold,fast,hot --samples 0 --out build/mixer-check/corners`, 14.3 CPU-minutes
