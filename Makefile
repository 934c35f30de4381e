# titdll: benches, tests and sign-off. Every bench target runs one corner (CORNER=tt by default).

CONFIG := signoff/titdll.toml
CORNER ?= tt
BENCHES := line loop pfd combiner divider comparator

.PHONY: all test signoff plots clean $(BENCHES) loop-closure

all: test loop

test:
	tclsh tests/all.tcl

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The behavioural-first closure: the loop at tt with every block behavioural, then with one block after another
# swapped for its transistors.
CLOSURE := "line c2c pfd pump wincomp combiner outbuf div8 div4" "line c2c pfd wincomp combiner outbuf div8 div4" \
	"line c2c wincomp combiner outbuf div8 div4" "line wincomp combiner outbuf div8 div4" \
	"line combiner outbuf div8 div4" "combiner outbuf div8 div4" "outbuf div8 div4" "div8 div4" "div4"

loop-closure:
	@for set in $(CLOSURE); do \
		echo "=== behavioural: $$set"; \
		TITDLL_BEHAVIOURAL="$$set" signoff sim $(CONFIG) loop --corner tt | grep -E '^loop tt|^row lock_tt'; \
	done

signoff:
	signoff run $(CONFIG)

plots:
	tclsh doc/plots.tcl

clean:
	rm -rf build
