# titdll: benches, tests and sign-off. Every bench target runs one corner (CORNER=tt by default).

CONFIG := signoff/titdll.toml
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= tt
BENCHES := line pfd combiner divider comparator fit model noise ripple bandwidth logic reset

.PHONY: all setup test gds layout loop loop-whole bands bandwidth-references signoff plots clean $(BENCHES) loop-closure \
	crossings flow

all: test loop

setup:
	bash .ci/setup

test: setup
	tclsh tests/all.tcl

# The drawn line and combiner: gds writes build/layout/line_combiner.gds, and layout adds the netlist that the
# benches simulate, Magic's extraction with the MOS fingers joined and the resistor body nodes dropped.
gds: setup
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/line_combiner.tcl < /dev/null
	test -s build/layout/line_combiner.gds

layout: gds
	signoff extract signoff/line_combiner.toml line_combiner -D extracted=
	tclsh layout/extraction.tcl build/extracted/line_combiner.spice build/layout/line_combiner.spice

loop: layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The logic through the stock OpenROAD flow, timed at the slow and fast corners. It needs no layout, and its
# work folders stay in build/flow.
flow: setup
	signoff sim $(CONFIG) flow --out build/flow/sim

# The whole transistor loop, 80 ns at 1.5 ps, about 45 CPU minutes at tt: a long run kept out of CI, whose
# results are recorded in doc/results.
loop-whole: layout
	TITDLL_LOOP=whole signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-whole/$(CORNER) -j 1

# The loop bench's line state and bias runs in every band at tt, ss and ff, recorded in doc/results/bands.md.
# A long run kept out of CI. Every corner runs, and a band without an operating point fails the target.
bands: layout
	@status=0; for corner in tt ss ff; do \
		rm -rf build/bands/$$corner; \
		signoff sim benches/bands.toml bands --corner $$corner --out build/bands/$$corner -j 1 || status=1; \
	done; \
	tclsh benches/bands.tcl report build/bands doc/results/bands.md || status=1; \
	exit $$status

# The closed loop's bandwidth at every reference of the bandwidth row at tt, ss and ff, each point a run of its
# own and all nine side by side, recorded in doc/results/bandwidth-references.md. A long run kept out of CI,
# which runs one reference a corner. A point without a figure fails the target after the record is written.
BANDWIDTH_POINTS := tt-760 tt-800 tt-840 ss-760 ss-800 ss-840 ff-760 ff-800 ff-840

bandwidth-references: layout
	@mkdir -p build/bandwidth; pids=""; for point in $(BANDWIDTH_POINTS); do \
		corner=$${point%-*}; rm -rf build/bandwidth/$$point; \
		TITDLL_REFERENCES=$${point#*-}e6 signoff sim benches/sweeps.toml bandwidth_references --corner $$corner \
			--out build/bandwidth/$$point -j 1 > build/bandwidth/$$point.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tclsh benches/loop.tcl bandwidth -record build/bandwidth -out doc/results/bandwidth-references.md || status=1; \
	exit $$status

# The behavioural-first closure: the loop at tt with every block behavioural, then with one block after another
# swapped for its transistors. A run that fails stops the target.
CLOSURE := "line c2c pfd pump wincomp combiner outbuf div8 div4" "line c2c pfd wincomp combiner outbuf div8 div4" \
	"line c2c wincomp combiner outbuf div8 div4" "line wincomp combiner outbuf div8 div4" \
	"line combiner outbuf div8 div4" "combiner outbuf div8 div4" "outbuf div8 div4" "div8 div4" "div4"

loop-closure: layout
	@mkdir -p build/closure
	@i=0; for set in $(CLOSURE); do \
		i=$$((i + 1)); echo "=== behavioural: $$set"; \
		status=0; \
		TITDLL_BEHAVIOURAL="$$set" signoff sim $(CONFIG) loop --corner tt --out build/closure/$$i \
			> build/closure/$$i.log 2>&1 || status=$$?; \
		grep -E '^loop tt|^closure_' build/closure/$$i.log || true; \
		if [ $$status -ne 0 ]; then cat build/closure/$$i.log; exit $$status; fi; \
	done

# The shortest bench of each block at the crossing corners of benches/crossings.corners.toml, one run at a time
# and outside CI. A failed run is logged and the others still run, and the target then fails.
CROSSINGS := slow_cold fast_hot_low slow_passives fast_passives
CROSSING_BENCHES := line pfd divider comparator fit drawn

crossings: layout
	@failed=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		config=benches/crossings.toml; [ $$bench = drawn ] && config=benches/crossings_drawn.toml; \
		mkdir -p build/crossings/$$corner; \
		echo "=== $$bench at $$corner"; \
		signoff sim $$config $$bench --corner $$corner --out build/crossings/$$corner/$$bench -j 1 \
			> build/crossings/$$corner/$$bench.log 2>&1 || { failed=1; echo "failed, see build/crossings/$$corner/$$bench.log"; }; \
		grep -E '^row ' build/crossings/$$corner/$$bench.log || true; \
	done; done; exit $$failed

# Sweeps over the band, the reference and the mode, kept out of CI in benches/sweeps.toml. Each writes its table,
# failing points too, to doc/results/sweep-NAME-CORNER.md, and fails after that if a point failed.
SWEEPS := sweep-band sweep-reference sweep-mode

.PHONY: sweeps $(SWEEPS)

$(SWEEPS): sweep-%: layout
	status=0; signoff sim benches/sweeps.toml sweep_$* --corner $(CORNER) --out build/sweeps/$*-$(CORNER) -j 1 \
		|| status=$$?; \
	tclsh benches/sweep.tcl record $* build/sweeps/$*-$(CORNER) doc/results/sweep-$*-$(CORNER).md && exit $$status

sweeps: $(SWEEPS)

signoff: layout
	signoff run $(CONFIG)

# The plots from the tt runs of make loop and make line, or from a whole sign-off's runs with RUNS set; the phase
# noise comes from the noise bench at its worst corner, ff.
RUNS ?=
plots:
	tclsh doc/plots.tcl $(RUNS)
	tclsh doc/noise_plot.tcl $(if $(RUNS),$(RUNS)/noise/ff,build/signoff/titdll.sim.noise/spec/noise/ff) ff

clean:
	rm -rf build
