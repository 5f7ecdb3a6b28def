# Via1 enclosure on rppd pads and same-net riser spacing

After the first clean extraction, the kit's DRC deck reported 22 V1.c1 errors and one M3.b error in the frontend.

The resistor pads are Metal1 only 0.26 um tall, and the script first centred its Via1 on a pad 0.05 um off (0.24 um from the end of the outline instead of 0.19 um), so the via had no endcap. Centred, it still had only 0.035 um above and below, which the deck refused as well. The script now adds a 0.34 by 0.30 um Metal1 patch under each pad via.

The M3.b error was a low-pass riser and an R_D pad drop, both on vdd, 0.5 um apart with a 0.1 um gap. The search for a free Metal3 column now keeps verticals of the same net either on one x or at least 0.8 um apart. With both changes the deck reports no errors.
