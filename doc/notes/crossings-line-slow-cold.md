# Line bench at the slow and cold crossing

At the slow and cold crossing (ss MOS, wcs rppd, MIM and npn13G2, vdd 1.14 V, vcc 2.375 V, −40 °C) the line bench stops in its first ramp and prints no figure, so every line row is unmeasured there. The run was made on the extracted line_combiner (its line view) with the other blocks as schematics:

`signoff sim benches/crossings.toml line --corner slow_cold --out build/crossings/slow_cold/line`

The bench ended with "band 0, rise edges, down ramp has no delay point between 0.000 and 0.194 V". It took 47 CPU seconds.

## Cause

Band 0 runs with its own scaled reference of 1627 ps (615 MHz), as line-slow-bands.md describes. At this crossing the band does not pass that reference at low vctrl. We read the differential tap swings from the ramp's waveform (`ramp0.dat` of the run) over each reference period:

| vctrl (V), down ramp | t0 (mV) | t4 (mV) | t8 (mV) |
|---|---|---|---|
| 0.658 | −146 to +144 | −126 to +128 | −127 to +129 |
| 0.395 | −127 to +124 | −100 to +110 | −108 to +114 |
| 0.219 | −116 to +115 | −79 to +93 | −61 to +118 |
| 0.044 | −114 to +113 | −75 to +90 | +21 to +154 |

Below about 0.19 V t8 no longer crosses zero. On the way back up, the low point of t8 reaches only −8 to −19 mV from 0.13 to 0.57 V of vctrl and −31 mV at 0.66 V, so in the lower half of the comparator window (0.460 to 0.725 V at this crossing) its crossings sit at the bottom of the swing once the band has lost its edges. The duty error grows from stage to stage because a stage this slow does not settle within a half period, the memory of the line that DR-39 describes, and the cold, slow HBTs and the high rppd make it worse.

Band 0 is not a band of lock at this crossing. The loop bench's band search locks 800 MHz in band 5 there, at 0.570 V.

## Figures without band 0

To see whether any other row is at risk, we ran a scratch copy of `benches/line.tcl` at the same corner with `variable codes {1 2 3 4 5 6 7}`, so that band 0 is left out, and computed the figures of `line::figures` from its decks over those bands. Every ramp passed the gap check.

| Figure | Limit | Bands 1 to 7 |
|---|---|---|
| lowest reference in the window (MHz) | ≤ 760 | 515.3 (band 1, so band 0 can only lower it) |
| highest reference in the window (MHz) | ≥ 840 | 1043.5 |
| overlap of adjacent bands | ≥ 0.333 | 0.430 |
| tuning within a band (%) | ≤ 30 | 18.3 |
| vctrl-to-delay bandwidth (MHz) | ≥ 60 | 81.5 (all eight bands) |
| lock point at 800 MHz | | band 5 at 0.546 V |

The copy took 118 CPU seconds. Its figures are not the bench's and stand only as a diagnosis.

## Status

The line rows at this crossing stay unmeasured and are listed in `signoff/pending`. A fix either makes band 0 pass its reference at low vctrl at this crossing, or lets the bench leave out a band that cannot lock inside the reference range there, with a written reason. No circuit or bench was changed.
