# Netlist check of circuits/

`tests/circuits.test` reads every file in `circuits/` as one set and fails on any element that is not a kit device or an estimated wire load. It is a static check of the text and runs no simulator.

A card is a line with its `+` continuations joined. Comment lines (`*`) are dropped first, so a comment may sit between a card and its continuation as ngspice allows. Inline comments after `;`, after a `$` that stands alone, and after `//` are dropped.

## Rules

| Rule | Fails on |
|---|---|
| element | any instance whose first letter is not X or C |
| capacitor | a C whose name does not start with cw, or a cw capacitor that is not exactly `cwname n1 n2 value` with a plain value above 0 and at most 20 fF |
| multiplier | `m=` on any subcircuit instance, own or kit |
| model | any `.model` card, XSPICE `d_` models included |
| compiled_model | `.osdi`, `.hdl`, an `.include` or `.lib` of a `.va`, `.osdi` or code-model file, and `osdi` or `codemodel` commands in a control block |
| subckt | a `.subckt` with no `.ends`, or an `.ends` with no `.subckt` |
| control, continuation | a `.control` with no `.endc`, or a `+` line with no card before it |
| unknown_cell | an instance of a cell that is defined in no file of the set and is not npn13G2, rppd, cap_cmim, an sg13 MOS or an sg13g2_ standard cell |

The element rule is wider than a list of ideal sources. A bare Q, M, D, J, Z or P element (a device or line model outside the kit subcircuits) is flagged too, because every kit device is used through its subcircuit. The multiplier rule covers kit cells as well, since `Nx` and `w`, `ng` take its place there.

An expression such as `{20f}` is not a plain value and is flagged on a wire load. The check would otherwise have to evaluate parameters.

## Cases

`tests/cases/ideal` holds one file a planted fault (V, B and R elements, an A element, a behavioural cw capacitor, a plain capacitor, a wire load of 50 fF, `m=` on an own cell and on npn13G2, an XSPICE model, an `.osdi` load, an open `.subckt`, an undefined cell) and one clean file. The clean file holds the traps that a careless parser falls into: words such as Vcc in comments, `m=2` in an inline comment, a `$` comment with an R card in it, and continuations split around a comment. Each case names the rule and the line that must be reported, and a test fails when a case file has no expected result.
