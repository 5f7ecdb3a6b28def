# Bias layout

The bias is drawn by layout/bias.tcl. The reference diode (xdiode), its nb mirror (xsink) and the gb diode (xgbdiode) stand in one NMOS row, each in its own guard ring and drawn alike: gates up the page, the drain strip in the middle and the sources on the ring at both ends, so every mirrored device carries its current the same way. The rings are joined in Metal1. The two PMOS on pb (xpdiode and xpsource) are one cell above, in units of two fingers in the order A B B A, so they share a centroid. The cell stands with the pb diode's right drain over the mirror's drain, and pb rises between them in Metal3.

The filter resistor stands left of the reference diode, iref at its top end and nb at its bottom end. cfilter is left of the devices and the four parts of cgb (18.25 um each) are right of them. Every bottom plate is vss and joins the others through Metal5 across the devices, and each top plate lands on an island below its plate, as in the frontend.

The power-down devices stand in a switch row below the islands. From the left: the reference switch xcut (two 5 um fingers, in series between iref and the diode), the nb and gb pulls and the inverter's NMOS, each in its own ring, then the inverter's PMOS and the pb pull in one well. The NMOS rings are joined in Metal1 and reach the diode's ring through a bar between the two pulls, and the PMOS rings reach the PMOS strap (vdd) on Metal4. Each pull's drain rises on Metal3 to its net, straight for nb and through a Metal2 jog for gb and pb. xcut's sources join the former iref route (now reference) on Metal3, and pd_n runs on Metal3 below the row.

| Port | Layer | Place |
|---|---|---|
| iref | Metal2 | on xcut's drain in the switch row (-3.75, -8.2) |
| pd | Metal2 | along the gates of the pulls and the inverter (2.33, -7.72) |
| nb | Metal2 | from the resistor's bottom end to the mirror's gate |
| pb | Metal3 | between the mirror's and the PMOS diode's drains |
| gb | Metal3 | up from the gb diode's drain |
| vdd | Metal2 | PMOS strap |
| vss | Metal1 | between the diode's and the mirror's rings |

The schematic's two wire loads on pb and gb are gone, because LVS refuses ideal elements and the extracted netlist now carries those wires.

## Rows on the mirrored currents

The supply-shift row alone passes a gb diode drawn at half width: the gb copy then carries 614 uA at tt instead of 324 uA, and still moves only 2.9 % over the supply. Rows bias_nb_current, bias_pb_current and bias_gb_current now hold each copy's current at 1.2 V within a band about its tt reading. The bands and the readings of `signoff run signoff/bias.toml` on the extracted cell are below. The half-width case was run once on the extracted tt netlist with one of the gb diode's two fingers removed.

| Copy | Band (uA) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| nb (receiver sink, drain at 0.4 V) | 75 to 125 | 101.6 | 100.1 | 103.1 |
| pb (PMOS mirror into 0.6 V) | 80 to 140 | 109.2 | 105.5 | 113.9 |
| gb (booster M2, drain at 0.6 V) | 240 to 410 | 323.9 | 308.4 | 340.3 |

These are the readings with the power-down switches drawn (4174 um2, 56.5 fF of wiring). The largest supply shift is 3.28 % at ff_cold.
