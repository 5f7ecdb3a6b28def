# Low-frequency shelf in the peaking figure

The ac bench's peaking figure is set between 14 and 21 MHz at every corner, 0.16 to 0.22 dB above the 100 MHz midband (as built). Above 200 MHz the response never rises above midband (hf_peak_db is -0.02 to -0.04 dB, at 200 MHz). The bench now prints the shelf (shelf_db, shelf_mhz) and the high-frequency peak (hf_peak_db, hf_peak_ghz) apart, and peaking_db is still the larger of the two.

We changed one thing at a time in scratch copies of the design as built, ac bench at tt, schematic:

| Change | Highest point below 200 MHz | At 3 MHz | At 30 MHz |
|---|---|---|---|
| As built | 0.17 dB at 18 MHz | +0.08 dB | +0.12 dB |
| Replica's booster gate fed from its own gb source | 0.19 dB at 18 MHz | +0.07 dB | +0.13 dB |
| Coupling capacitors of M1's and M2's gates ten times larger | 0.24 dB at 7.9 MHz | +0.23 dB | +0.13 dB |
| nb filter capacitor a hundred times larger | 0.04 dB at 22 MHz | -0.05 dB | +0.04 dB |
| Replica filter corner ten times lower | 0.13 dB at 1 MHz | +0.05 dB | +0.03 dB |
| Both of the last two | 0.00 dB | -0.10 dB | 0.00 dB |

The shared gb line plays no part. The shelf is signal coupled onto nb, whose filter corner is near 13 MHz, together with the replica filter's feedthrough near its 32 MHz corner. The couplings of the boosters' gates only move its lower edge. Neither cause is worth a larger capacitor at a fifth of a decibel, and the nb filter is held at its size by start-up.

The first cut, with only M2's gate coupled (20 kohm), showed the same shelf at 0.30 to 0.35 dB near 11 MHz.
