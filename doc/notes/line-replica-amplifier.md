# Replica amplifier out of its range at the slow corner

The first replica amplifier had a mirror of two 4 um by 1 um hv PMOS at 34 uA a side and an npn pair fed through emitter followers from vrep and vsw. At tt it held the swing and the vctrl-to-gate bandwidth was about 130 to 270 MHz over the bands. The .ac run of the line bench at ss gave 52 MHz at band 0 and vwlo, below the 60 MHz that the loop needs.

The mirror diode needed 1.56 V of source-gate voltage at 125 C on the slow models, so its drain, which is the collector of the pair transistor on the vrep side, sat at 0.82 V against a base at 1.40 V. That transistor was saturated, and the loop gain and bandwidth collapsed. The same run showed the load gates at 1.0 V at band 7 and vwhi, which saturated the output transistor as well, because the load PMOS of 16 um needed that much drive at 125 C.

We widened the mirror to 16 um at 0.5 um, doubled the amplifier tail to eight units (68 uA a side), and widened the load PMOS to 24 um (12 um in the replica). At ss the mirror node now sits at 1.37 V and the gates stay at or above 1.16 V with band 7 at vdd. The lowest bandwidth at ss became 139 MHz (band 0 at vwlo), from the line bench at ss.
