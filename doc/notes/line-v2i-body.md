# Body effect in the v2i pair

The v2i pair was first drawn with its hv PMOS bulks on vcc, 10 um by 1 um at 8 uA a side. A dc sweep of vctrl at tt gave a slope of 0.37 a volt in x against the 0.8 that was wanted, and x kept moving over the whole 0 to 1.2 V range instead of saturating near vmid -+ 0.3 V.

The sources of the pair sit about 1 V below the wells, so the body transconductance adds to the degeneration and the effective degeneration grew by the factor n. At 10 um and 8 uA the devices were also in moderate inversion, so 1/gm was far larger than the weak-inversion value.

Each pair device now sits in its own well tied to its source, and the pair is 40 um by 0.5 um, in weak inversion. The same sweep then saturated cleanly at both ends. The degeneration was set afterwards for the slope that the delay law needs (see line-delay-law.md).
