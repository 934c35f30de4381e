The figures below come from one whole CI run, `bash .ci/run` on a clean clone of commit @COMMIT@, and are
written into this file by `tclsh doc/datasheet.tcl @COMMIT@` from that run's reports, together with
`doc/datasheet.md`, which names the netlist behind each source.

@VERDICTS@

@RESULTS@

Figures of the same run that no row judges, from the runs without mismatch:

@EXTRAS@

Wall minutes of each bench's single-threaded runs in that run, from the start of each run's command to its
last output:

@RUNTIME@
