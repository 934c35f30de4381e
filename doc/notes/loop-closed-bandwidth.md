# Closed-loop bandwidth

The row `bandwidth` is an open-loop estimate, K · I_cp · f_ref / (2π C) from the fit bench's line gain, pump
current and vctrl capacitance. Bench `bandwidth` (`tclsh benches/loop.tcl bandwidth`, in
benches/bandwidth.tcl) measures the closed loop itself, and the project row `bandwidth_closed_loop` holds it
to the same 8 to 20 MHz.

## Bench

- The deck is the loop bench's whole transistor deck: titdll_analog with the extracted line_combiner, 4x
  mode, hold low, the loop's reference (300 mV a side, 40 ps edges, 50 ohm) and 150 fF on each output.
- The band comes from the logic's search and drift tracking at the reference (`loop::lock_band`, as in the
  loop bench), and vctrl starts at the lock point of that band's curve from a state run.
- The detector is enabled at the fourth reference edge. Twelve cycles later a current source on vctrl takes
  150 fC off in 1 ns in one run and puts it on in the other. The two runs are the same deck up to the step,
  and the bench fails when their errors there differ by more than 0.05 ps.
- Half the difference of their phase errors (t8 against t0, rising crossings) from the first reference edge
  after the step is the loop's answer, over 36 cycles. The slow settling that follows the enable is the same
  in both runs and drops out.

CI runs one reference a corner, the one whose figure lay nearest a limit in `make bandwidth-references`
(doc/results/bandwidth-references.md), which runs all three at tt, ss and ff.

## Reading

With q_n = −I_cp · e_n the pump's charge, C on vctrl, a line that answers vctrl through K · P(z) (the
replica pole and the flight along the line) and a charge Q put on vctrl at n = 0:

- v(z) = (Q − I_cp · e(z)) / (C (1 − z^-1)) and e(z) = K · P(z) · v(z)
- so e(z) = (Q / I_cp) · L(z) / (1 + L(z)), with L(z) = K · I_cp · P(z) / (C (1 − z^-1))

The answer is therefore Q / I_cp times the impulse response of the tracking transfer T = L / (1 + L), with
the loop's latency in it. `measure::tracking_bandwidth` takes T(f) = R(f) / R(0), R the transform of the
answer, and returns the −3 dB point of |T| and R(0). The tail beyond the last cycle is carried on
geometrically from the last four. R(0) = Q / I_cp, which the bench prints as `closed_pump_ua`, the charge that
the pump moves for each second of error. A delay before the answer does not move |T|, so neither does where
the step is taken to start.

A reading from the first difference of the error, normalised to its peak, as 1 − S(f), is the same for a
loop that answers at once. This loop's answer builds over two cycles after the step and has a slow part, and
on the runs below that reading moved with where it starts. At ss and 760 MHz (24 cycles after the step)
it gave 8.17 MHz from the first edge after the step and 10.26 MHz from the peak, against 8.40 MHz for |T|.

## Figures

`make bandwidth-references` (doc/results/bandwidth-references.md):

| Corner | 760 MHz | 800 MHz | 840 MHz |
|---|---|---|---|
| tt | 6.18 (band 2) | 8.26 (band 3) | 6.45 (band 3) |
| ss | 6.17 (band 4) | 7.54 (band 5) | 5.65 (band 5) |
| ff | 10.17 (band 2) | 8.38 (band 2) | 7.33 (band 2) |

The open-loop estimate of the same corners reads 8.8 to 18.5 MHz, and nothing here is over 20 MHz. The loop
misses the lower limit at tt and ss, and at ff and 840 MHz. The answer falls about 12 % a cycle from its peak
for some ten cycles, and then by only 4 to 6 % a cycle, so that after 36 cycles it still holds a tenth of its
peak at ss. That slow part carries a sixth of R(0) and holds |T| down from 1 MHz on.

With 24 cycles after the step in place of 36 the tail was carried on from where it still fell faster, and
ss at 760 MHz read 8.39 MHz, ff at 840 MHz 12.9 MHz. The bench reads 36 cycles for that reason. Settled 96
cycles (about 120 ns) before the step in place of 12 (`-settle 96` on the bench's command), ff at 840 MHz read
7.29 MHz against 7.33 MHz and ss at 760 MHz 5.81 MHz against 6.17 MHz.

## Cause of the slow part

The bench's own decks at ss and 760 MHz (late.sp and early.sp of `TITDLL_REFERENCES=760e6 signoff sim
signoff/titdll.toml bandwidth --corner ss`), changed by hand and rerun with ngspice:

| Run | Figure |
|---|---|
| 150 fC, as the bench | 6.17 MHz |
| 50 fC | 6.19 MHz, so the slow part is small-signal |
| detector held off, 150 fC | the line moves 57.4 ps in four cycles and creeps 1.6 ps over the next 30, vctrl by 0.6 mV |
| dummy node driven by an ideal copy of vctrl | 9.50 MHz |
| dummy follower at twice its size | 7.32 MHz |

The line and vctrl hold still in open loop, so the slow part comes from the pump in closed loop. The sink
follows a move of vctrl at once, because its current follows its drain (doc/notes/pump-exact-copy.md). The
source follows only through the replica amplifier, whose 0.5 pF Miller capacitor sets its unity gain near
30 MHz, and through the 25 kohm gate filter of the main source. A 50 mV step of vctrl on the pump alone left
the replica's drain 18 to 23 mV off vctrl after 10 ns at ss. That deck is not part of a bench: circuits/pump.sp
with the corner's header of the bench's run folder, ibias 150 uA from a current source, UP and DN off, hold
low, and vctrl forced from 0.40 or 0.80 V down by 50 mV in 20 ps, run with ngspice at 5 ps for 55 ns. Until the source catches up, UP and DN differ,
and each cycle's overlap of the two and the dummy node, whose follower must sink the difference, carry that
into vctrl.

## Attempts

Each on the bench's ss deck at 760 MHz (150 fC, 36 cycles) and the pfd bench at ss, whose `pfd_charge_sign`
is the row that a faster source gate puts at risk:

| Attempt | Miller capacitor | Gate filter | Dummy follower | Figure at ss, 760 MHz | Tail carried on | vctrl after −0.1 T that follows −0.4 T, ss |
|---|---|---|---|---|---|---|
| as built | 0.5 pF | 25 kohm | size 4 | 6.17 MHz | 16 % | −2.8 mV |
| 1 | 0.22 pF | 6 kohm | size 4 | 11.45 MHz | 4 % | +2.5 mV, a wrong sign |
| 2 | 0.22 pF | 25 kohm | size 4 | 2.72 MHz | 33 % | −3.7 mV |
| 3 | 0.22 pF | 12 kohm | size 4 | 6.78 MHz | 14 % | −0.8 mV |
| 4 | 0.22 pF | 6 kohm | size 8 | 12.57 MHz | 3 % | −1.4 mV |

- Attempt 1 read 12.02 and 13.35 MHz at tt (760 and 840 MHz), 13.96 and 10.99 MHz at ss (800 and 840 MHz) and
  18.64 and 16.29 MHz at ff (760 and 840 MHz). It gave the −0.1 T compare after −0.4 T the wrong sign at ss,
  because after the long DN pulses of −0.4 T the dummy node lags vctrl and each UP edge carries the lag into
  vctrl.
- With a 25 kohm filter the faster replica alone (attempt 2) left the main source still slower than the
  sink, and a part that fell only 2 % a cycle. Attempt 3 sits between.
- Attempt 4 met the pfd bench at tt, ss and ff, and `make bandwidth-references` read 13.19, 16.78 and
  14.70 MHz at tt, 12.55, 15.09 and 12.32 MHz at ss and 20.01, 19.24 and 17.95 MHz at ff (760, 800 and
  840 MHz), just over the limit at ff and 760 MHz. The loop bench then read a static error of 11.81 ps at tt
  and 9.55 ps at ff, against 4.3 and 4.5 ps as built, and at ss its cycles from 10 ps drifted from −11.76 to
  −9.63 ps without a fit, so the bench gave no figure there. It was left out, and circuits/pump.sp is as
  built.

The runs of attempt 4 were `signoff sim signoff/titdll.toml pfd` and `loop` at each corner and
`make bandwidth-references` with the pump changed as the table says. The others used the decks above with the
pump's lines changed by hand.

## Next

- The cause is that the sink follows its drain and the source does not. A sink that does not follow its drain
  (doc/notes/pump-exact-copy.md) takes the cause away, where a faster source only races it.
- The static error of attempt 4 comes from the faster source gate, which lets the switching reach the main
  source's current. It has not been traced further.
- A loop that answers as fast as attempt 4 sits near 20 MHz at ff and 760 MHz, so a mend that removes the slow
  part must also trim the loop gain at ff.
