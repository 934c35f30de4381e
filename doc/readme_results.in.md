The figures below come from one whole CI run, `bash .ci/run` on a clean clone of commit @COMMIT@, and are
written into this file by `tclsh doc/datasheet.tcl @COMMIT@` from that run's reports, together with
`doc/datasheet.md`, which names the netlist behind each source.

@VERDICTS@

@RESULTS@

Figures of the same run that no row judges, from the runs without mismatch:

@EXTRAS@

Minutes of each bench in that run, from the start of each run's command to its last output. Every run is a
single thread, and CI runs at most four at once on eight cores, so a run's wall time stands for its CPU time;
the benches, the planted faults, the tests and the layout add up to the CPU minutes that `.ci/run` prints at
its end:

@RUNTIME@
