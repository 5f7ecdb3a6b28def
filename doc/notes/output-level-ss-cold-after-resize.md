# Output common mode at ss_cold after the resize

With the post-amplifier at 3 mA into 160 ohm loads and the DAC reference raised to match, the levels bench at ss_cold gave level_outp_mv = 246, below the 250 mV that the limiting amplifier's PMOS pair needs. The drop on each load had grown by about 20 mV.

The follower sinks now carry 0.8 mA (80 um), which lowers the followers' V_GS. The levels bench gives 260 mV at ss_cold and 456 mV at ff_cold. Bandwidth at ss_hot fell by 1 %.
