# Bias layout

The bias is drawn by layout/bias.tcl. The reference diode (xdiode), its nb mirror (xsink) and the gb diode (xgbdiode) stand in one NMOS row, each in its own guard ring and drawn alike: gates up the page, the drain strip in the middle and the sources on the ring at both ends, so every mirrored device carries its current the same way. The rings are joined in Metal1. The two PMOS on pb (xpdiode and xpsource) are one cell above, in units of two fingers in the order A B B A, so they share a centroid. The cell stands with the pb diode's right drain over the mirror's drain, and pb rises between them in Metal3.

The filter resistor stands left of the reference diode, iref at its top end and nb at its bottom end. cfilter is left of the devices and the four parts of cgb (18.25 um each) are right of them. Every bottom plate is vss and joins the others through Metal5 across the devices, and each top plate lands on an island below its plate, as in the frontend.

| Port | Layer | Place |
|---|---|---|
| iref | Metal2 | from the resistor's top end to the diode |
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
| nb (receiver sink, drain at 0.4 V) | 75 to 125 | 101.7 | 100.3 | 103.2 |
| pb (PMOS mirror into 0.6 V) | 80 to 140 | 109.3 | 105.7 | 114.0 |
| gb (booster M2, drain at 0.6 V) | 240 to 410 | 324.2 | 308.8 | 340.6 |
