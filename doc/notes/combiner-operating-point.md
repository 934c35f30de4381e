# Lost operating points in the combiner benches

ngspice often failed to find the operating point of decks that hold the combiner, and the failures moved between corners and modes with changes that should not matter (a shunt value, a nodeset, the solver). Every failure began with the notice that the temperature limiting function received NaN, after which all node voltages were NaN and gmin stepping, source stepping and the transient operating point all failed.

The NaN comes from the self-heating branch of npn13G2. A lone device with its base-emitter voltage anywhere below about 0.1 V (from −2 to +0.05 V) prints the notice. ngspice replaces the first NaN and lets the later ones through, so a netlist with many HBTs near zero bias can lose its solution. Such devices are common in CML: the emitters of a pair whose tail is switched off float near its base.

The mux was changed twice on the way. Its constant branch has a copy device on outn so that outp and outn see the same collector load. Tied with its base to the shared emitter node, that device sits at exactly zero bias. With its base on vcc and its emitter on an always-off NMOS, it left a node that only leakage defines, and the tt runs failed more often. Removing the copy device, or tying its base to ground, changed which corners failed and not how many (9 final decks at tt, ss and ff: 8 failures in each case with plain KLU). The present mux keeps the copy device with its base on the shared emitter node.

The testbench now runs KLU, which is about 2.6 times faster on this netlist, and retries a failed run with the next aid of a fixed list: shunts of 10 Gohm, 1 Gohm, a nodeset from the last good run with 1 Tohm shunts, 100 Mohm, and finally Sparse with 10 Gohm. KLU accepts a nodeset only with the shunts, because nodes between OSDI devices alone have no diagonal entry, and it then runs about twice as slow. The shunts carry at most 25 nA. The bench prints how many runs needed a retry (op_retries).

Runs: /work/runs/combiner/design (op*.sp, the NaN tests z1.sp to z5.sp) and /work/runs/combiner/bench/opt (convergence of the final decks at tt, ss and ff in each mode against each aid).
