# div8 runs free on a dead input

The first div8 had a plain follower pair in front of its first stage. With both inputs held at the same level, as a combiner with no tail current would leave them, the first stage saw a balanced clock. Both latches were then half transparent and the pair ran as a ring oscillator, so div8 gave a steady output instead of stopping.

We ran div8 alone for 12 ns with both inputs held at vcc and at vcc − 0.15 V through 50 ohm. The output toggled with a period of 0.35 ns at ff and 0.66 ns at ss, so mon_clk would have run at about 380 to 710 MHz. The monitor counter would then have counted a dead output as a live one, and the 9-bit count can wrap onto an expected value.

A static offset on the first clock pair stops it. With an ideal offset in the testbench the oscillation stopped from 60 mV at ss and from 20 mV at ff, the smallest step tried. We placed the offset in the input followers. Both followers drive the clock through the same 500 ohm rppd, and the n side sinks about 210 uA more (480 against 270 uA at tt), so a balanced input holds the master transparent and the slave closed. The offset is about 130 mV at tt. It comes from a bias current through rppd, as the latch swing does, so it follows the swing over the corners.

| Corner | Offset at the clock pair | Balanced input at vcc and at vcc − 0.15 V |
|---|---|---|
| tt | 130 mV | holds |
| ss | 115 mV | holds |
| ff | 141 mV | holds |
| ss at −40 °C | 117 mV | holds |
| ff at 125 °C, vcc 2.375 V | 125 mV | holds |
| ff with rppd and MIM at wcs | 145 mV | holds |
| ss with rppd and MIM at bcs | 112 mV | holds |

A real input is 600 mV differential, so the offset moves each clock edge by a few ps and costs nothing at 4 GHz. Stages two and three need no offset, because a stopped first stage gives them a static clock.
