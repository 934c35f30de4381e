# Comparator bench on the line bias

The comparator bench takes vwlo and vwhi from linebias, fed by ireference and banddac at code 3. Two faults stopped the first version of the bench.

## What failed

- **Unloaded replica loop.** With vpg and vtb of linebias left open, the transient stopped at ss and 125 °C with "timestep too small" in the linebias replica HBT. The linebias replica loop is compensated by the gate load of the stage PMOS loads, so it does not settle without them.
- **Cold timestep stall.** With the stages in place and the v2i input of linebias tied to the swept vctrl, a run at −40 °C stopped at the moment a comparator output switched, in the HBT thermal node of ireference. Adding `option rshunt=1e12` and the KLU solver cured one cold corner and broke the other.

In every such case the deck went on with partial data, and it could print a trip count from half a sweep.

## Fix

- The bench loads vpg and vtb with the ten stages of the line, held static.
- The v2i input of linebias is held at 0.6 V. The thresholds depend only on the unit current and vmid, and a swept v2i moved every bias HBT at once.
- `option rshunt=1e12` stays, as in the line benches.
- The deck prints trips = −1 when the transient ends before the sweep does, so a stalled run fails the row instead of counting half a sweep.

## Result

At tt, ss and ff, each at −40, 27 and 125 °C, and at ff and 125 °C with vdd = 1.14 V and vcc = 2.375 V, the bench gave trips = 2 with all four trip voltages found. Each run took 28 to 36 CPU seconds.
