# Temperature slope of vmid

vmid is a share of a diode Vbe plus I_u through the divider resistance. With the first divider (31.6 and 27.5 kohm) a dc temperature sweep at tt moved vmid from 0.558 V at -40 C to 0.630 V at 125 C, since the PTAT part was too large against the Vbe part. That would have moved the window and the hold level by as much as the window is wide at the ends of the range.

With 17.8 and 25.2 kohm the same sweep gives 0.588 V at -40 C, 0.600 V at 27 C and 0.608 V at 125 C. The residual is the curvature of Vbe at the low end.
