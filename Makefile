# lecbio build and checks

CONFIG := signoff/lecbio.toml
BENCHES := ac noise cmrr power tran loop tune
SIGNOFF ?= signoff
TCLSH ?= tclsh
CORNER ?= tt
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build netlist layout extract layout-png test tests signoff runs clean

# whole front end at one corner
all: build
	@for bench in $(BENCHES); do \
	    echo "== $$bench at $(CORNER)"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# generated netlists and the drawn core, built from source
build: build/gen/lecbio_preamp_core.sp layout extract

build/gen/lecbio_preamp_core.sp: scripts/preamp_core.tcl
	@mkdir -p build/gen
	$(TCLSH) scripts/preamp_core.tcl $@

# drawn preamp core, from the kit's device generators, with its margins to two kit rules
layout: build/layout/lecbio_preamp_core.gds
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/lecbio_preamp_core.gds lecbio_preamp_core

build/layout/lecbio_preamp_core.gds: layout/lecbio_preamp_core.tcl
	@test -f $(MAGICRC) || { echo "layout: no Magic setup at $(MAGICRC), set PDK_ROOT"; exit 1; }
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lecbio_preamp_core.tcl < /dev/null
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# extracted core with each device's fingers merged
# Magic's own extraction is taken with merged set empty, and the sign-off simulates the merged copy.
extract: build/merged/lecbio_preamp_core.spice

build/merged/lecbio_preamp_core.spice: build/layout/lecbio_preamp_core.gds scripts/merge_fingers.tcl \
		spice/lecbio_preamp_core.sp spice/lecbio_ota_pre.sp spice/lecbio_pseudores.sp
	@mkdir -p build/merged
	@status=0; $(SIGNOFF) extract signoff/lecbio_preamp_core.toml lecbio_preamp_core -D merged= \
		> build/merged/extract.log 2>&1 || status=$$?; cat build/merged/extract.log; \
		if [ $$status -ne 0 ] || grep -q '^FAIL' build/merged/extract.log; then echo "extract: failed"; exit 1; fi
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/lecbio_preamp_core.spice $@
	$(TCLSH) scripts/node_caps.tcl $@ nm np | grep -E '_ff ='

# picture of the drawn core for the documentation
layout-png: build/layout/lecbio_preamp_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/layout.png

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

# block runs recorded in doc/runs/results, outside CI
CORNERS := tt slow_cold fast_hot
space := $(empty) $(empty)
CONDITIONS := --at temp=0,70 --at vdd=1.08,1.32
RUNS := ota_pre:input_device ota_pre:ota_pre_op:all ota_pre:ota_pre_ol:all ota_pre:ota_pre_noise \
	pseudores:pseudores_r_vctrl:all pseudores:pseudores_gmin pseudores:pseudores_offset \
	pseudores:pseudores_leak pseudores:prbias_settle \
	stage2:miller_ol stage2:stage2_ac:all stage2:stage2_loop:all stage2:stage2_large stage2:stage2_swing

runs:
	@mkdir -p doc/runs/results
	@status=0; \
	for run in $(RUNS); do \
	    config=$$(echo $$run | cut -d: -f1); bench=$$(echo $$run | cut -d: -f2); \
	    settings="_"; case $$run in *:all) settings="_ $(subst $(space),_,$(CONDITIONS))" ;; esac; \
	    out=doc/runs/results/$$bench.txt; \
	    echo "== $$bench"; \
	    echo "Written by make runs from benches/blocks/$$config.toml; schematic." > $$out.tmp; \
	    for corner in $(CORNERS); do \
	        for setting in $$settings; do \
	            extra=$$(echo $$setting | tr _ ' '); \
	            echo "\$$ signoff sim benches/blocks/$$config.toml $$bench --corner $$corner $$extra" >> $$out.tmp; \
	            if ! $(SIGNOFF) sim benches/blocks/$$config.toml $$bench --corner $$corner $$extra >> $$out.tmp 2>&1; then \
	                echo "run failed at $$corner"; echo "run failed at $$corner" >> $$out.tmp; status=1; \
	            fi; \
	            for log in build/signoff/$$config.sim.$$bench/spec/$$bench/*/run.log; do \
	                echo "every figure of $$(basename $$(dirname $$log)):" >> $$out.tmp; \
	                grep -E '^[A-Za-z][A-Za-z0-9_]* *= *[-+0-9.eE]+' $$log >> $$out.tmp || true; \
	            done; \
	        done; \
	    done; \
	    mv $$out.tmp $$out; \
	done; \
	exit $$status

clean:
	rm -rf build
