# Comparator offset from the reset switches

The first sizing (pair 24 um by 1 um, latch devices 4 um and 2 um at L = 0.3 um, tail switched by the same inverted clock as the reset NMOS) gave an offset sigma of 2.63 mV over 20 samples at tt, against the specification's 1.3 mV.

Runs at tt that kept mismatch on one group of devices at a time showed the 1 um by 0.13 um reset switches at about 1.4 mV rms, as large as the pair. The tail turned on while clkb was still passing through the reset switches' threshold, so their Vth mismatch decided how fast each drain was released.

The tail gate now comes from clkb through a kit buffer, so the tail turns on only after the reset switches are off. Their share fell to about 0.14 mV, and the sigma at tt to 1.43 mV with the latch enlarged at the same time.
