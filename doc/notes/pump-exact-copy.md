# Pump current that copies ibias exactly

The pump carries I_cp = ibias at every corner, code and vctrl, and linebias shapes ibp over vctrl so that the loop bandwidth holds across the comparator window. The designed ratio I_cp / ibias is 1, and the pfd bench prints the worst departure from it as pfd.pump_ratio_error_pct.

## Design

- **Reference source.** ibias leaves the pump through a copy of the main source and its UP switch (xprsrc and xprsw, the sizes of xpsrc and xpup). The replica amplifier xarep holds the ibias pin at vctrl, so the reference carries ibias at the drain voltage that the main source has with UP on, and xpsrc copies it 1:1 whatever the corner, the current or vctrl. The main source gate is vbrep through the 25 kohm and 0.15 pF filter as before.
- **Sink replica.** An eighth of the main branch (xpssrc, xpssw, xnrsw, xnrsnk) has its switches held on and its source gate at vbmain. A second amplifier, xasnk, sets the gate of its sink until the branch midpoint sits at the ibias pin, and so at vctrl, so the sink carries what the source carries. The main sink gate is taken through 100 kohm and 0.5 pF.
- **Amplifier bias.** ibias no longer sets a diode voltage, so the amplifier tails come from a PMOS diode on an rppd (xpbias, xrbias, 20 uA at tt) and its copy into the NMOS diode. Their current no longer scales with ibias.
- **Shaped pump bias.** In linebias, ibp = x I_band (0.65 + 0.65 s_hi + 0.65 s_lo). s_hi and s_lo are the shares of two weak-inversion hv PMOS pairs that reach the sink mirror as vctrl rises past vwhi or falls past vsearch. Their tails are copies of iband, so the added current follows the band, and they steer over a few n kT/q, which scales with V_lin and so with the window. The reference gates sit behind 20 kohm and 0.3 pF.
- **Loop capacitor.** 0.89 pF (cap_cmim, 24.3 um square). The vctrl node holds about 1.12 pF at ss and 0.94 pF at ff.

| ibp (uA) | vwlo | vsearch | vmid | vwhi |
|---|---|---|---|---|
| ss, code 7 | 243.9 | 224.7 | 205.2 | 300.6 |
| ff, code 0 | 90.2 | 80.8 | 71.1 | 106.7 |

ibias still flows from vdd through the pump, through the reference source instead of a diode. With 150 uA of ibias at tt the pump draws 501 uA, against 475 uA before, and the amplifier bias is 17 to 25 uA over the corners.

## What was seen

With the pump of faba4b4, the pfd bench gave I_cp / ibias from 0.94 to 1.37 over the corners (schematic, `signoff sim signoff/titdll.toml pfd --corner CORNER`):

| Corner | lowest ibias, vwlo | lowest ibias, vwhi | highest ibias, vwlo | highest ibias, vwhi |
|---|---|---|---|---|
| tt | 1.124 | 1.249 | 1.005 | 1.063 |
| ss | 1.056 | 1.162 | 0.944 | 0.996 |
| ff | 1.208 | 1.374 | 1.075 | 1.157 |

The ratio rose at low current and at high vctrl. The copy from the ibias diode into the NMOS bias diode read 1.03 to 1.05 at tt, and the rest came from the sink mirror, whose 0.5 um devices in weak inversion saw 0.4 V at the diode and 0.36 to 0.54 V at the sink drain (srcn). The source followed the sink through the replica, so UP and DN still matched within 0.2 %.

Over the window the loop bandwidth also fell towards the edges. With the exact copy and the former 1.4 pF, the fit bench read 4.79 to 10.38 MHz at ss (bands 4 to 6) and 8.84 to 14.81 MHz at ff (bands 2 and 3). At ss the line's (dD/dv)/D at vwlo and vwhi was 0.69 and 0.61 of its value at vmid while x I_band rose almost linearly, so the compression comes from the line's delay law at low and high current, not from the v2i.

## Attempts

| Step | Change | Result |
|---|---|---|
| 1 | reference source and sink replica, both loops with 0.5 pF Miller capacitors, sink gate filter 25 kohm and 0.15 pF | ratio within 0.14 % everywhere, but at ss vctrl rose by 4.3 mV at -0.1 T after -0.4 T, one sign error |
| 2 | Miller capacitors 0.1 pF, sink gate filter 100 kohm and 0.5 pF | every pfd row met at tt, ss and ff |
| 3 | shaped ibp, loop capacitor 0.88 pF | window 8.52 to 12.61 MHz at ss, 12.35 to 14.45 at tt and 14.92 to 17.55 at ff, but line_vctrl_bandwidth at ss fell to 66.7 MHz |
| 4 | RC filters on the pair reference gates, loop capacitor 0.84 pF | window 9.15 to 12.82 MHz at ss, 16.19 to 19.23 MHz at ff, only 4 % inside 20 MHz |
| 5 | loop capacitor 0.89 pF | window 8.71 to 12.19 MHz at ss, 12.87 to 14.84 at tt, 15.43 to 18.33 at ff |
| 6 | sink amplifier referred to the ibias pin instead of vctrl | see Result |

- In step 1 the sink replica at 1/8 current had to carry the Miller capacitor's current whenever vctrl moved fast. During the +0.4 T segment its gate, and the main sink gate behind the 3.7 ns filter, fell by 19 mV, so the DN charge of the next segments was short.
- In step 3 the pair sources follow vctrl, and through the gate capacitance of xa2 and xb2 they moved vwhi, vsearch and so vmid, the v2i's reference. The AC run of the line bench at ss, band 0, vwlo (schematic) read 140.4 MHz without the pairs, 120.8 MHz with both, 131 MHz with either, 139.0 MHz with 100 pF on vwhi and vsearch, and 138.9 MHz with the RC filters.
- In step 4 the line gains of the fit's ramps moved by up to 15 % (band 3 at vwlo at ff), since the pairs no longer moved vmid during the ramp.
- Up to step 5 both amplifiers took vctrl itself. The noise bench's pump deck, with both switches on and vctrl fed through 10 kohm, then found no operating point (gmin and source stepping failed), and it solved with either amplifier referred elsewhere.

We chose the shape on DC sweeps of linebias with the line gains of every band from the fit bench's procedures (a development deck in the run folder), scaling the window figures by the new ibp. Of the pair references tried (vwhi with vsearch or vwlo, tails of 0.375 to 0.75 x I_band each), the highest over the lowest window figure stayed between 2.17 and 2.4 over the bands of lock at tt, ss and ff, against 3.09 with ibp = x I_band. The corner spread is left: at vmid the ff figures are about 1.5 times those at ss.

## Result

Schematic pump and linebias with the extracted line of faba4b4 (the line view of the drawn block). The pfd figures come from `signoff sim signoff/titdll.toml pfd --corner CORNER` on the final pump. The fit figures come from `signoff sim signoff/titdll.toml fit --corner CORNER` with the fit bench's search at vsearch, at ss and tt from step 5 and at ff from step 6. Step 6 took 2 % off the vctrl node (0.964 to 0.944 pF at ff), so the ss and tt figures of the final pump are about 2 % above those listed. The line bench at ss reads line_vctrl_bandwidth 80.4 MHz (band 0 at vwlo, extraction, `signoff sim signoff/titdll.toml line --corner ss`), with f_low 442.0 MHz, f_high 1022.1 MHz, overlap 0.391 and tuning 17.9 %.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_ratio_error_pct | 0.108 | 0.183 | 0.104 |
| updn_mismatch_pct | 0.123 | 0.235 | 0.119 |
| headroom_mv | 201.4 | 36.0 | 281.7 |
| ibias, lowest to highest (uA) | 79.0 to 256.7 | 92.6 to 299.1 | 70.5 to 226.2 |
| vctrl change at -0.1 T after -0.4 T (mV) | -9.9 | -6.8 | -5.2 |
| bw_mhz, lock points at 760, 800 and 840 MHz | 13.43 to 15.54 | 9.97 to 13.01 | 15.77 to 18.38 |
| bw_window_mhz | 12.87 to 14.84 | 8.71 to 12.19 | 15.74 to 18.70 |
| bands in use | 3, 4 | 4, 5, 6 | 2, 3 |
| vctrl node (pF) | 1.050 | 1.140 | 0.944 |
| pole_mhz | 128.7 | 120.1 | 134.1 |

The lowest ibias now sits near vmid, so the pfd bench takes the bias of every code at vwlo, vmid and vwhi, and its sign and window runs use the lowest of them. pump_ratio_error_pct covers UP and DN at every code at both window edges (32 operating points). The two added decks take the pfd bench at tt from 40 to 65 CPU seconds, both runs on an equally loaded machine.

## Open points

- The fit bench holds ibp at 0.7 V, but in the loop the pump holds its ibias pin at vctrl. At ss the linebias sink then gives 2.3 to 2.4 % less at vwlo and 0.6 % more at vwhi (bands 4 and 6), so the window figures at vwlo at ss are about 2.4 % high in the fit.
- Random mismatch of the reference and main sources and of the sink replica is not simulated. The reference and the main source are alike in size, which helps, but their layout must be common-centroid.
- The bands of lock are those of the search at vsearch on the present line (tt 3 and 4, ss 4 to 6, ff 2 and 3), and they move with the line's redesign. From the development runs, ff band 4, which the search does not pick, would read 19 to 20 MHz at vmid and vwlo, and ss band 3 about 8 MHz at vwlo.
- The loop, model, noise, ripple and crossings benches have not been run on this pump. The noise bench's pump deck (both switches on, vctrl through 10 kohm) was checked for its operating point alone.
- A higher stage current from the tail mirror leaves ibp as it is, but a change of the line's gain (dD/dv)/D moves every figure with it, so the fit bench must be run again on the final line.

## On the two-pole line

The two-pole line raised the line gain at lock from about 0.94 to 1.2 ns/V at tt, and the bandwidth with it. With the 0.89 pF loop capacitor the fit bench read 14.45 to 19.01 MHz at tt, 14.94 to 18.29 at ss and 14.87 to 18.72 at ff over the lock points and the window points, 5 % under the upper limit. The capacitor is now 1.22 pF (28.5 um square), which centres the figures in 8 to 20 MHz. After the beta-helped tail master and the v2i range cut for tuning (doc/notes/line-settling.md), the fit bench on the extraction reads:

| Corner | bandwidth (MHz) | bandwidth_window (MHz) |
|---|---|---|
| tt | 13.62 to 16.54 | 10.66 to 14.66 |
| ss | 12.1 to 15.0 | 9.74 to 13.54 |
| ff | 13.11 to 15.69 | 12.51 to 15.49 |

Runs: `signoff sim signoff/titdll.toml fit --corner tt` (and ss, ff) at commit 4fe819c. The sink gate filter was then cut from 50 to 10 ns (doc/notes/loop-pump-state.md); the pfd bench reads no wrong charge sign at any corner with it, and -3.1 mV at ss for -0.1 T after -0.4 T.
