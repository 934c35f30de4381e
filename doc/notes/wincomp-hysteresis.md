# Window comparator hysteresis

Each comparator gets its hysteresis from cross-coupled loads beside the diode loads of its input pair. The hysteresis grows with the ratio of cross-coupled to diode width, and the plan asks for a few mV.

## What failed

The first cut used a ratio of 1.25 on both comparators. The comparator bench at tt and 27 °C gave 10.9 mV on the high side and 20.1 mV on the low side. That is well beyond a few mV, and it would widen the window that the drift tracking sees by up to 20 mV.

## Fix

The ratio is now 1.125 for the high comparator (PMOS loads) and 1.1 for the low comparator (NMOS loads).

## Result

The comparator bench at tt, ss and ff, each at −40, 27 and 125 °C with bench threshold sources, gave:

- exactly two trips in every run;
- hysteresis of 4.0 to 5.4 mV on the high side and 2.1 to 6.4 mV on the low side;
- every trip within 3 mV of its threshold.

On the linebias thresholds (benches/comparator.sp) the same nine runs give 3.8 to 5.4 mV on the high side and 1.9 to 6.4 mV on the low side.
