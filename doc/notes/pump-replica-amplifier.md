# Pump replica amplifier: range, gain and headroom

The replica amplifier holds the replica node at vctrl, so that the main UP and DN currents match anywhere in the window. The first two versions did not meet the 1 % match at the slow corner, and the third amplifier is the one in circuits/pump.sp.

## What failed

- **Output range.** The first amplifier was two five-transistor stages (an NMOS pair and a PMOS pair) with their outputs tied, and it drove the gate of the NMOS sink. Its output cannot go below the tail node of the NMOS pair, about vctrl − 0.42 V. At vctrl = 0.83 V that is 0.41 V, while the sink needed 0.34 V. At ss (1.14 V, 125 °C) the replica node stalled at 0.64 to 0.76 V instead of 0.83 V, and UP and DN differed by up to 10 %.
- **Gain.** The amplifier was then moved to the PMOS source gate, which needs 0.45 to 0.8 V and lies inside both pairs' output range. Its summing mirrors had a gain of only 33 to 70, though. The offset then followed the output voltage, up to 8.5 mV at ss and 250 µA. Because the source sits near triode at the top of the window, the mismatch reached 1.25 %.
- **Headroom at ss.** Cascoded summing mirrors raised the gain, but at vctrl = 0.83 V and ss the NMOS pair sat in triode. Its drains were held at vdd − Vsg of narrow PMOS diodes (0.57 V), with its tail at 0.51 V, and the offset grew to 28 mV.
- **Fold voltage tied to ibias.** A folded cascode with its cascode gates set by an ibias copy through a resistor moved the fold nodes from 0.15 to 0.33 V over the 90 to 250 µA range. At 250 µA this clipped the output at 0.48 V.

## Fix

- The replica loop drives the PMOS source gate. The NMOS sink is a plain mirror of ibias (2 × ibias), which also sets I_cp.
- The amplifier is a complementary-input folded cascode. Both pairs fold into one cascoded summing branch with a wide-swing NMOS mirror, so the output swings from about 0.3 V to vdd − 0.3 V with a gain of several hundred.
- The cascode gates come from vdd through a 4:1 rppd ratio with a diode, so the fold nodes stay at 0.14 to 0.20 V from the rails at any ibias.
- The ibias diode and every mirror fed from it are wide (W/L = 192 for the diode), so the fold sources stay in saturation at ss.

## Result

DC runs at tt, ss and ff, with ibias at 90, 150 and 250 µA and vctrl at 0.37, 0.6 and 0.83 V, put the replica node within 0.8 to 3.3 mV of vctrl. UP and DN then match within 0.26 % (ss, 250 µA, 0.83 V), against 1.25 % with the second amplifier. The slow-and-cold crossing (ss at −40 °C) gives 0.03 %, and the fast-and-hot crossing at 1.14 V gives 0.52 %, where off-switch leakage enters the DC method.
