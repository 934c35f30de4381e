# Pump current against ibias

The pump sets I_cp from its ibias pin. A PMOS diode (xpbias) takes ibias, xpcopy puts ibias/8 into the NMOS diode xnbias, and the main sink xnsnk is eight units of xnbias. The replica loop then makes the main source match the sink. The architecture asks for I_cp = ibias exactly at every corner. The copy in circuits/pump.sp is unchanged by the work below, because the candidate did not pass the pfd bench at ss. Because the sink follows its drain and the source does not, a move of vctrl also leaves UP and DN apart until the replica loop catches up, which sets a slow pole of the closed loop (doc/notes/loop-closed-bandwidth.md).

## Cause

Both copies run their devices at drain voltages other than the reference's own:

- xpcopy has its drain at nbias (0.30 to 0.43 V), while xpbias sits at its own Vsg. At ff and 73 µA this alone gives a copy of 1.080.
- xnsnk has its drain at srcn, which follows vctrl, while xnbias sits at its own Vgs (0.31 V at ff). The 0.5 µm NMOS in weak inversion has a strong DIBL, so I_cp rises by 14 % from vwlo to vwhi at ff and 73 µA.

## Measured copy

The copy ratio is DN current over ibias, from a development deck that is not part of a bench: the pump alone with the corner's header, ibias from an ideal current into the pin, vctrl forced and DN held on, a DC run in ngspice. UP follows within 0.2 %. The bench's own points (pump_points in benches/pfd.tcl) agree with this deck at ff.

| Corner | ibias | vwlo | vmid | vwhi |
|---|---|---|---|---|
| tt | 82.4 µA | 1.123 | 1.222 | 1.249 |
| tt | 260.4 µA | 1.004 | 1.050 | 1.062 |
| ss | 96.7 µA | 1.054 | 1.140 | 1.161 |
| ss | 305.3 µA | 0.943 | 0.982 | 0.994 |
| ff | 73.0 µA | 1.207 | 1.314 | 1.373 |
| ff | 228.0 µA | 1.075 | 1.132 | 1.157 |

vmid is 0.600 V at tt and ss and 0.586 V at ff. At 110 and 140 µA the ratio lies between the two rows of its corner.

## Candidate

We tried a sink reference held at vctrl:

- xpcopy feeds a node (nref) that reaches the sink unit through a switch like xndn held on (1/8 of it).
- A pump_ota cell holds nref at vctrl by driving the unit's gate, with a 0.5 pF Miller capacitor and about 3 kohm from its output to nref. The unit then sits at the main sink's drain voltage.
- The sinks take that gate through 50 kohm and the existing 0.29 pF capacitor. Because the main sink and the replica sink share the filtered gate, the replica loop keeps UP and DN matched while the gate moves.
- The PMOS copy cannot be held the same way, because the ibias pin sits at 0.58 to 0.86 V while vctrl spans 0.385 to 0.847 V. xpbias and xpcopy were made 2 µm long instead (384 µm and 48 µm), which puts about 6 pF on the ibias pin and lowers the PMOS tails of the pump_ota cells by about 15 %.

With the amplifier driving the unit gate directly, the DC ratio was:

| Corner | ibias | vwlo | vmid | vwhi |
|---|---|---|---|---|
| tt | 82.4 µA | 1.017 | 1.010 | 0.999 |
| tt | 260.4 µA | 1.010 | 1.004 | 0.994 |
| ss | 96.7 µA | 1.012 | 1.005 | 0.990 |
| ss | 305.3 µA | 1.007 | 0.999 | 0.979 |
| ff | 73.0 µA | 1.025 | 1.019 | 1.011 |
| ff | 228.0 µA | 1.017 | 1.012 | 1.004 |

The NMOS part of the copy is exact to 0.1 %, and what remains is the PMOS copy. With 0.5 µm PMOS it reaches 1.063 at ff and 0.952 at ss, and with 1 µm it reaches 1.040 at ff, so both miss the 3 %.

## What failed

- **Operating point of the whole pfd deck.** With the amplifier driving the unit gate directly, the operating point at ff failed gmin and source stepping and converged only in the transient start. The bench counts "source stepping failed" as an error, so no row was measured. The same change at 0.5 µm ended in NaN.
- **Operating points of the pump alone.** An NMOS follower between the amplifier and the unit gate (8 µm / 0.5 µm, about 7 µA into a resistor) keeps the amplifier output at 0.58 to 0.73 V. This version passed every pfd row at ff, with I_cp at 1.004 to 1.026 of ibias at the bench's four points. At ss the pump_points deck failed source stepping at vwhi, and the same happened with a narrower follower and with a larger follower current. In the development deck some of its vwhi points settled with UP and DN apart by up to 2.4 %.

## Bench figures

`signoff sim signoff/titdll.toml pfd --corner tt` (and ss, ff) on the unchanged pump:

| Row | tt | ss | ff |
|---|---|---|---|
| pump_match | 0.125 % | 0.2 % | 0.12 % |
| pump_headroom | 199.6 mV | 34.4 mV | 275.8 mV |
| pfd_charge_sign | 0 | 0 | 0 |
| pfd_reset_loop | 0.3748 ns | 0.5195 ns | 0.2721 ns |
| pfd_window_early | 65 ps | 83 ps | 45 ps |
| pfd_window_late | 63 ps | 79 ps | 41 ps |

With the follower version at ff the rows were 0.141 %, 280.1 mV, 0, 0.2721 ns, 45 ps and 41 ps. The vctrl change over two cycles fell from −6.1 to −4.5 mV at −0.1 T, in line with the lower I_cp.

## Not done

- The follower version was not run at tt, and its ss run stopped at the pump points.
- The stability of the reference loop was not checked by an AC run, and the charge per ps of phase error near lock was not measured.
- The planted fault (tests/faults/pump_bias_copy_half.patch) still applies to the pump. It was not checked against any candidate.
