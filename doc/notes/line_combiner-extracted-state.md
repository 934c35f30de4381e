# Loop bench state runs on the extracted line_combiner

The loop bench starts its transistor decks from node states taken at the end of supply ramps. On the schematic
the line state ramp copied the line and its block as line_mixed and line_combiner_mixed with the combiner
swapped for combiner_b. The block is now Magic's flat extraction, where the combiner is no instance but some
300 devices and 2,100 wiring capacitors whose nets carry its instance names (xcomb_b0p, xcload8_tail). ngspice
ignores an .ic line whose node does not exist, so a state with the schematic's names (xst1.outp) would have
left the extracted line without a start and nothing would have failed.

## Split of the extraction

The bench now splits the block from the netlist that signoff writes:

- The combiner's part holds every device named after the combiner's instances, every device and capacitor on
  one of their nets, and everything on the ports that only the combiner reaches (m0, m1, outp, outn).
- The line's part is the rest: the stages, the reference buffer and the dummy stage with their wiring.

line_combiner_mixed is the line's part with a behavioural combiner in place of the other. The output path's
state run places the combiner's part alone under the whole deck's instance names (xline, xlc), with the taps
held high, so its nodes come out with the names of the whole deck (xdut.xline.xlc.xcomb_b0p). With the taps
held, none of its nodes depends on the band or vctrl, so the bench runs it once (96 CPU s at tt and ff) and the
band search trials, the lock band's curve and the ten transistor cycles take their state from there. Every
figure still comes from decks of the whole extraction; the two parts only give start states.

The bias run at ss found no operating point from a node set that held the output path's state (a NaN in an
HBT of the combiner at every shunt), so it keeps the line state alone and solves the combiner itself, as it
did on the schematic. It then ran with a shunt of 1 Gohm.

## Stall of the line state ramp

The first line state ramp on the extraction stopped on a time step too small, at 0.56 us in an HBT of the band
DAC at 0.5 ns steps, and at 0.72 us (0.25 ns) and 0.83 us (0.1 ns) on the node s of combiner_b. Because the
taps of the ramp rest balanced, combiner_b sits on its steep switching slope, and small moves of the taps
switch it. Its output does not matter in a state run, because the output path's own run replaces those nodes.
The state runs therefore place combiner_rest_b, which holds the output low, as every tap held high leaves it.
The ramp then ran at its 0.5 ns step.

On the next extraction the same ramp stalled at 1.19 us, after the supplies had settled, on an HBT of the line
bias (xbias.xqr) at 0.5 ns, and ran at 0.25 ns in 46 CPU s. The line state decks now take the line decks'
retries (other shunts, then up to two halvings of the step), as the cycles' state runs take a 0.5 ns ramp first
and a 0.1 ns ramp after a failure.

In the CI run of b6eb1c0, five of the six line state ramps stopped the same way at 0.5 ns or 0.25 ns before a halved step served, and each stopped try cost 30 to 60 CPU s, so the ramp now starts at 0.125 ns.

Reproduce with `signoff sim signoff/titdll.toml loop --corner tt`.

## Band search

The trials used to solve the combiner's operating point from nothing, because the line state held none of its
nodes. The search at tt took 273 CPU s on the schematic block against 80 s before the block. With the output
path's state each trial finds its operating point at 1 Tohm in about 3 s. A trial still takes about 40 s,
because its transient carries the extracted combiner switching at 3.2 GHz. Leaving out the 748 wiring
capacitors under 0.1 fF (35 of 5,465 fF) made a trial 7 % faster, so they stay.
