# titdll datasheet

titdll is an edge-combining multiplying delay-locked loop in IHP SG13G2. It makes the 0.8, 1.6 or 3.2 GHz
forwarded clock of a chiplet die-to-die transmitter from an 800 MHz differential reference. An eight-stage
CML delay line on npn13G2 is locked to one reference period, and a CML combiner builds the output from the
rising crossings of its taps. A start-up sequencer searches the line's eight bands before the loop closes,
flags lock and loss of lock, and steps the band when the control voltage reaches the edge of its window. An
on-chip monitor divides the output by 32 and counts it against the reference before the link trains.

The line is ratio-set. The stage swing, the v2i range and the comparator window all come from one PTAT unit
current through matched rppd resistors, and the stage delay is an rppd times the node capacitance, so the
reference's temperature slope cancels. Within a band the control voltage moves the delay by a bounded amount,
so a loop closed in the searched band cannot reach half or twice the period.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| refp, refn | in | vcc CML | reference, 760 to 840 MHz, 50 ± 0.5 % duty, 300 mV a side around vcc − 0.3 V |
| outp, outn | out | vcc CML | 0.8, 1.6 or 3.2 GHz, 300 mV a side |
| vcc | supply | | 2.5 V ± 5 %, HBT core |
| vdd | supply | | 1.2 V ± 5 %, CMOS logic, detector, pump and monitor |
| gnd | supply | | ground |
| rst_n | in | vdd | asynchronous reset, active low |
| clk_div8 | out | vdd | reference ÷ 8, the clock of the register bus |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | clk_div8 | register writes |
| reg_rdata[7:0] | out | clk_div8 | register read data |
| lock | out | clk_div8 | lock flag |

## Registers

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | 1:0 mode (0 is 1x, 1 is 2x, 2 is 4x; reset 2), 2 write 1 to start a monitor window, reads 1 while a window runs |
| BAND | 1 | 7 override enable, 6:4 override band, 2:0 band in use (read only) |
| STATUS | 2 | 0 lock, 1 cal_fail, 2 range alarm, 3 monitor done, 4 monitor flag (read only) |
| COUNT_LOW | 3 | monitor count 7:0 (read only) |
| COUNT_HIGH | 4 | 0 monitor count bit 8 (read only) |

Other bits and addresses read 0. A write of mode 3 leaves the mode as it was. A write of a new mode, or of
CTRL bit 2, starts a monitor window of 256 cycles of clk_div8, and the expected count is 64, 128 or 256 in
1x, 2x and 4x. The flag is set when the count is more than 1 away from it.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc | 2.375 | 2.5 | 2.625 | V |
| vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | −40 | 27 | 125 | °C |
| reference frequency | 760 | 800 | 840 | MHz |
| reference duty | 49.5 | 50 | 50.5 | % |

The corners of every result are tt (27 °C, 1.2 V and 2.5 V, typical models), ss (125 °C, 1.14 V and
2.375 V, slow MOS, bipolar, resistor and MIM models) and ff (−40 °C, 1.26 V and 2.625 V, the fast ones).

## Start-up

After reset release the logic waits 1 µs for the bias, searches the eight bands by successive approximation
with the control voltage held at the middle of its window, closes the loop and raises lock after 16 samples
inside the detector's window. A trip of the window comparator steps the band one code towards the centre,
and an outward trip at an end code raises cal_fail before the first lock and the range alarm after it.

## Results

The figures come from one whole sign-off run, `bash .ci/run` on a clean clone of commit @COMMIT@:

@VERDICTS@

Min and max are taken over tt, ss and ff and, where a row has them, over its mismatch samples. The source
names the netlist behind each figure:

- extraction: transistor runs in which the drawn line and combiner is its capacitance extraction and every other block its hand-written netlist with junction areas and estimated wire loads.
- schematic: the hand-written netlists alone.
- settling run: the behavioural line, combiner and dividers fitted at the corner, with transistor converters, detector, pump and comparator and the logic in d_cosim.
- transistor cycles: ten reference cycles of the whole transistor deck with the extracted block.
- closed transistor loop: the whole transistor deck with the extracted block in lock, answering a charge step on vctrl.
- open-loop estimate: K · I_cp · f_ref / (2π C) from the line gain, the pump current and the vctrl capacitance of transistor runs with the extracted block, not a run of the closed loop.
- model: the behavioural model (Verilog-A line fitted at the corner, XSPICE blocks, the logic in d_cosim).
- estimate: random jitter from simulated impulse sensitivities and the devices' .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
- RTL and routed netlist: the logic in Verilator or Icarus, and its stock OpenROAD flow.

@RESULTS@

Figures of the same run that no row judges, from the runs without mismatch:

@EXTRAS@

## Plots

| Plot | Content |
|---|---|
| ![tuning](plots/tuning_tt.png) | line delay over vctrl in each band at tt, extraction |
| ![lock](plots/lock_tt.png) | phase error of the settling run at tt |
| ![phase noise](plots/phase_noise.png) | phase noise at 3.2 GHz by source at the worst corner, estimate |
| ![layout](plots/layout.png) | the drawn line and combiner |

## Not met

Every row that the run did not sign off, and every part of the specification not yet built, is listed with
its reason in `signoff/pending`:

@PENDING@
