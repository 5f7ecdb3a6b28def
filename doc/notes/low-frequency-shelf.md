# Low-frequency shelf in the peaking figure

The ac bench's peaking figure is set near 10 MHz at every corner, 0.22 to 0.27 dB above the 100 MHz midband. Above 200 MHz the response never rises above midband (hf_peak_db is near -0.02 dB, at 200 MHz). The bench now prints the shelf (shelf_db, shelf_mhz) and the high-frequency peak (hf_peak_db, hf_peak_ghz) apart, and peaking_db is still the larger of the two.

We tried one change at a time in scratch copies, ac bench at tt, schematic:

| Change | Shelf | At 3 MHz | At 30 MHz |
|---|---|---|---|
| As built | 0.24 dB at 10 MHz | -0.03 dB | +0.13 dB |
| Replica's booster gate fed from its own gb source | 0.24 dB | -0.02 dB | +0.13 dB |
| Coupling capacitors of M1's and M2's gates ten times larger | 0.24 dB at 8.9 MHz | +0.21 dB | +0.13 dB |
| nb filter capacitor a hundred times larger | 0.09 dB | -0.16 dB | +0.04 dB |
| Replica filter corner ten times lower | 0.15 dB | -0.05 dB | +0.03 dB |

The shared gb line plays no part. The shelf's lower edge is the coupling corner of the boosters' gates near 8 MHz, below which the booster does not act. Its upper edge is signal coupled onto nb, whose filter corner is near 13 MHz, together with the replica filter's feedthrough near its 32 MHz corner. Neither is worth a larger capacitor at a quarter of a decibel, and the nb filter is held at its size by start-up.
