# Follower and bias probes on the extracted blocks

With the buffer and the bias extracted, the levels bench at ss_cold voided every row it carries: the measures of vds and vdss on xdut.xfollow.xfp, xsp and xsn found nothing, because the extracted devices are renamed. The noise bench voided too, on its per-device lines for the followers and for the nb filter resistor.

The levels bench now reads the follower and its two sinks through probe twins, as it already did for the frontend and the post-amplifier. Each twin has the schematic's size, and each terminal is driven from the real node (vdd, pa_p and outp for the follower, outp or outn and nb for the sinks). At ss_hot the twin gives margin_sink_p_mv = 88.97 against 88.97 mV from the schematic device.

The noise bench keeps the followers' block figure (follower_ua) and drops the per-device lines. Its check that rppd makes noise in .noise now uses a bench copy of the filter resistor on its own. It prints rppd_noise_nv = 5.38 at ss_cold and 6.71 at ss_hot, near the 4kTR of 2 kohm.

Every net that a receiver bench reads inside afe (out1, out1r, pa_p, pa_n, nb, cmp_p, cmp_n, xfront.g1, xfront.g2, xfront.bst, xpost.tail) keeps its schematic name on the extracted blocks.
