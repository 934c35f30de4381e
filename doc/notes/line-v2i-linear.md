# Linear v2i for the window bandwidth: five attempts, none adopted

The own row bandwidth_window (fit.bw_window_mhz, 8 to 20 MHz at vwlo, vmid and vwhi of every band of lock)
misses at ss (6.96 MHz at vwlo) and ff (20.19 MHz at vmid of band 3). We tried five linebias v2i designs in a
copy of the project, with the fit and line benches. The best of them brings the row within 0.23 MHz at ss and
meets it at ff, but none meets it at both corners, and circuits/linebias.sp stays as it was (see Decision).

Version 5, the last, is one hv PMOS pair on a nine-finger tail (1.8 I_u), each device in its own well. xm1 (vctrl) is 1.25 times as wide as xm2 (vmid) and has 0.8 of its degeneration (5.94 and 7.4 kohm), so at vmid xm1 carries five tail fingers and xm2 four. With 8.5 fixed fingers, x runs from 0.68 to 1.40 and is 1 at vmid as before. The pair balances a little above vmid, and the degeneration is large against 1/gm, so dx/dv at vwlo and vwhi stays within about 12 % of its value at vmid (1.13 /V at tt), against 28 % with the present pair. vwlo moves in to vmid − 0.65 V_lin, and vwhi stays at + 0.7 V_lin. ibp is still x I_band. Its lines in linebias:

```
xpt vt pbias vcc vcc sg13_hv_pmos w=18u l=2u ng=9
xm1 gnd vctrl s1 s1 sg13_hv_pmos w=100u l=0.5u ng=10
xm2 ix vmid s2 s2 sg13_hv_pmos w=80u l=0.5u ng=8
xrs1 vt s1 gnd rppd w=1u l=22.9u b=0
xrs2 vt s2 gnd rppd w=1u l=28.6u b=0
xpf ix pbias vcc vcc sg13_hv_pmos w=17u l=2u ng=8
xrwl vmid vwlo gnd rppd w=1u l=38.5u b=0
```

## Cause

The loop bandwidth at a window point is (dD/dv)/D · I_cp / (2πC), which is close to e · dx/dv · I_band / (2πC) with e the delay exponent. With the old pair, a degenerated tanh with its window edges at x = 0.80 and 1.20, dx/dv at the edges was 0.71 of its value at vmid at ss. The row spans the slow corner's window edges (6.96 MHz) and the fast corner's vmid (20.19 MHz), a ratio of 2.9 against the 2.5 of 8 to 20 MHz.

Four things bound the fix:

- The tuning row measures x at vctrl = 0. With D ∝ x^−0.65 at ff, x at 0 V must stay above about 0.67, so the pair can take at most 0.32 of I_v from vmid down to the rail. A pair whose degeneration is large enough for a flat gain out to x = 0.82 then has too little slope, because R I_t plus the weak-inversion term must equal that range over the slope.
- Band overlap at ss needs ln(x(vwhi)/x(vwlo)) of about 0.36 or more.
- fit.tcl needs five ramp points between vwlo − 0.12 V and vwhi + 0.12 V. Its ramp gives one point per vdd/13 (97 mV at ff), so the window must stay near 1.35 V_lin or wider.
- The pump headroom at ss (34.4 mV against 20 mV) leaves vwhi at + 0.7 V_lin.

The line adds its own share. At ss the figure at vwlo is 0.88 of the value that the v2i gain alone predicts, because e falls at low x, and at ff the pump gives I_cp = 1.17 to 1.21 ibias against 0.99 to 1.02 at ss. The fast corner's vmid therefore stays about twice the slow corner's, and the window edges at ss must come within about 0.8 of vmid.

## Attempts

We sized each version with dc sweeps of ireference, banddac and linebias (dx/dv and dibp/dv at the window points), scaled the fit figures of the previous run by dibp/dv, and took the band overlap from the delay table of the line bench at ss (delays.txt) through x. The fit entry measures the gain over a ramp with one point per 88 to 97 mV, so its figures came out up to 6 % off this estimate (higher at vmid at ff).

| Version | v2i | Window (V_lin) | ibp | dx/dv edge / vmid, tt |
|---|---|---|---|---|
| before | 7 tail fingers, 40 um pair, 3.67 kohm a side | −0.7, +0.7 | x I_band | 0.72, 0.73 |
| 1 | 10 tail fingers, xm1 1.5 times xm2 (120 um, 80 um), 3.2 and 4.8 kohm | −0.4, +0.7 | 0.75 x I_band | 0.87, 0.94 |
| 2 | 9 tail fingers, xm1 1.25 times xm2 (100 um, 80 um), 5.92 and 7.4 kohm | −0.65, +0.7 | 1.06 x I_band | 0.88, 0.95 |
| 3 | two pairs of 4 fingers, 8:1 widths (160 um, 20 um), 0.5 and 4 kohm | −0.65, +0.7 | 0.97 x I_band | 0.97, 0.95 |
| 4 | version 2 with xrs1 at 5.94 kohm | −0.65, +0.7 | 1.06 x I_band | 0.88, 0.95 |
| 5 | version 4 | −0.65, +0.7 | x I_band | 0.88, 0.95 |

Fit entry, `signoff sim signoff/titdll.toml fit --corner CORNER` with each version's linebias:

| Version | Corner | bw_mhz | bw_window_mhz | pole_mhz | CPU (s) |
|---|---|---|---|---|---|
| before | ss | 10.64 to 11.81 | 6.96 to 11.79 | 187.6 | 143 |
| before | ff | 17.31 to 18.54 | 10.40 to 20.19 | 222.7 | 161 |
| 1 | ss | 10.13 to 11.57 | 8.27 to 11.44 | 168.7 | 213 |
| 1 | ff | no figure | no figure | | 133 |
| 2 | ss | 10.26 to 11.39 | 8.19 to 11.34 | 153.8 | 202 |
| 2 | ff | 17.61 to 19.96 | 14.09 to 20.63 | 185.0 | 165 |
| 3 | ss | 9.92 to 11.00 | 6.68 to 10.71 | 91.7 | 305 |
| 3 | ff | 6.78 to 14.68 | 4.37 to 15.57 | 108.1 | 171 |
| 4 | ss | 10.25 to 11.37 | 8.20 to 11.33 | 153.9 | 154 |
| 4 | ff | 17.57 to 19.94 | 14.10 to 20.60 | 185.3 | 146 |
| 5 | ss | 9.72 to 10.79 | 7.77 to 10.75 | 153.9 | 152 |
| 5 | ff | 16.66 to 18.93 | 13.36 to 19.55 | 185.2 | 153 |

- Version 1 met the row at ss, but at ff the fit stopped: band 3 had four ramp points from 0.390 to 0.840 V, because its window was only 1.1 V_lin (0.21 V at ff) wide.
- Version 2 met the row at ss and missed it at ff by 0.63 MHz at vmid of band 3. Its highest over lowest figure is 2.52.
- Version 3 flattened the dc gain, but its 160 um devices run at 2 to 4 tail fingers with little gm for their capacitance. The replica pole fell to 92 to 108 MHz at vwlo, the fast ramp of the fit lagged behind the bias, and the delays at vmid came out up to 8 % long, with the gain there below half of version 2.
- Version 2 lost the operating point of the band 4 ramp of the line bench at ss (gmin, source stepping and the transient op all failed from a NaN in an HBT). Small changes of the v2i (xrs2 0.2 um longer, or xm1 at 96 um) moved the failure to band 4 at tt or at ff, so we checked the operating point of all 24 ramp decks (three corners, eight bands) and the bandwidth decks before choosing the 22.9 um length of version 4. Version 5 drops the sixth half finger of the ibp sink and was checked the same way.
- Version 4 met the row at ss (8.20 MHz at vwlo of band 5) and missed it at ff (20.60 MHz at vmid of band 3). Version 5 meets it at ff (19.55 MHz) and misses it at ss (7.77 MHz). Both spread by 2.51 to 2.52, so no pump bias meets the row at both corners with this v2i. Of the two, version 5 leaves the pump bias as it was and keeps the lock points at ff 5 % inside 20 MHz (18.93 MHz against 19.94 MHz with version 4).

Line bench, `signoff sim signoff/titdll.toml line --corner CORNER` with each version's linebias:

| Version | Corner | f_low_mhz | f_high_mhz | overlap_frac | tuning_pct | vctrl_bw_mhz | k_ns_per_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| before | ss | 432.4 | 996.3 | 0.418 | 17.5 | 139.4 | 0.62 | 180 |
| 2 | tt | 480.9 | 1164.7 | 0.460 | 24.7 | 150.2 | 0.87 | 239 |
| 2 | ff | 537.1 | 1329.4 | 0.500 | 27.3 | 164.8 | 1.28 | 316 |
| 4 | ss | 436.3 | 996.2 | 0.374 | 20.4 | 128.7 | 0.57 | 247 |
| 4 | tt | 481.0 | 1164.9 | 0.459 | 24.8 | 150.4 | 0.87 | 205 |
| 4 | ff | 537.3 | 1329.6 | 0.499 | 27.3 | 165.0 | 1.28 | 344 |

Version 5 differs from version 4 only in the ibp sink, which the line bench holds at 0.7 V and which feeds nothing in the line, so the line figures of version 4 stand for it. Its 24 ramp decks and the bandwidth decks were checked for an operating point, but the line bench itself was not run again.

## Not run

- The pfd bench with the new window (headroom and match at the window edges), the comparator bench with the new vwlo, and the loop and model benches.
- Mismatch of the offset pair. Its offset comes from the width and resistor ratios, so it tracks V_lin, but the pair and its resistors need common-centroid layout.

## Decision

None of the five versions meets the row at both corners, and each costs margin elsewhere: the band overlap at
ss falls from 0.418 to 0.374 (limit 0.333), the tuning at ff rises from 23.1 to 27.3 % (limit 30 %), the vctrl
bandwidth at ss falls from 139 to 129 MHz, and the line bench's ramp decks lose their operating point after
changes of a fraction of a micron in the pair. We keep the present v2i and list the row as unmet.

The spread that is left comes as much from the pump as from the v2i: at ff the pump gives I_cp = 1.17 to 1.21
ibias against 0.99 to 1.02 at ss (the iup and ibias columns of the fit bench). With a pump that copies ibias
1:1 at every corner, the ff figures would fall by about 15 %, and version 4 would meet the row at ss (8.20 MHz)
and at ff (about 17.5 MHz). That is the next attempt: the pump's copy ratio first, then the v2i of version 4,
with the pfd, comparator, loop and model benches run on both.
