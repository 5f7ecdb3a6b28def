# Buffer outputs loaded by their own wiring

The first drawn buffer had contacts over 60 % of the follower fingers and 80 % of the sink fingers, and three Metal2 straps (outp, vss, outn) over each sink row. `signoff extract signoff/buffer.toml buffer` gave 21 fF of wiring on each output, most of it to vdd (8.2 fF, the follower strips' side walls) and to vss (7.8 fF). The block bench at ss_hot fell from 5.32 GHz on the schematic to 4.91 GHz, and the receiver's ac bench from 3.20 to 3.15 GHz.

Cutting the contacts to 40 % (followers) and 50 % (sinks) took outp to vdd down to 5.9 fF, but the three sink straps then stood 0.35 um apart, and outp to vss rose to 9.1 fF.

The sinks' vss strips now run down in Metal1 to a bus on the ring's near side, so each sink row carries only the two output straps, 1.3 um apart. Each output carries 16.2 fF of wiring (5.9 fF to vdd, 4.6 fF to vss, 2.7 fF to the other output, 2.4 fF to nb).

| Run | Figure | Schematic | Drawn |
|---|---|---|---|
| buffer block, ss_hot | buffer_bw_ghz | 5.32 | 4.95 |
| buffer block, tt | buffer_bw_ghz | 5.78 | 5.39 |
| receiver ac, ss_hot | bw_ghz | 3.20 | 3.16 |

The gain at 100 MHz is 0.8505 at tt on both.
