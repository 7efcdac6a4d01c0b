# lecbio build and checks

CONFIG := signoff/lecbio.toml
BENCHES := ac noise cmrr power tran loop tune
SIGNOFF ?= signoff
TCLSH ?= tclsh
CORNER ?= tt

.PHONY: all build netlist test tests signoff runs clean

# whole front end at one corner
all: build
	@for bench in $(BENCHES); do \
	    echo "== $$bench at $(CORNER)"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# generated netlists, built from source
build: build/gen/lecbio_preamp_core.sp

build/gen/lecbio_preamp_core.sp: scripts/preamp_core.tcl
	@mkdir -p build/gen
	$(TCLSH) scripts/preamp_core.tcl $@

# renew the committed netlist after a change to its writer
netlist:
	$(TCLSH) scripts/preamp_core.tcl spice/lecbio_preamp_core.sp

# what CI runs
test: build tests signoff

tests:
	$(TCLSH) tests/all.tcl

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
