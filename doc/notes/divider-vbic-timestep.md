# Transient abort in npn13G2 at steps above 5 ps

div8 alone at 0.8 GHz with the step set to 50 points a cycle (25 ps) stopped within the first few ns at ff and at ss. ngspice reported that the temperature limiting function received NaN, then a timestep too small in a tail or reference npn13G2. The same circuit ran cleanly at 4 GHz, where the step was 5 ps.

The cause is the self-heating node of the kit's VBIC model (selft = 1), which takes a non-finite value after a large step and stalls the solver. We kept self-heating on, since it moves vbe and so the bias and the delay. Every div8 deck limits the step to 5 ps, which is also 50 points a cycle of the 4 GHz bench. With that limit the 0.8 GHz runs at ss and ff completed and divided correctly.
