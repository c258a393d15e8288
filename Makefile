# visor-quant netlists, built from the xschem schematics into build/
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard sch/vq_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists layout model logic crossings power delay-macro clean
all: netlists

netlists: $(NETLISTS)

build/%.spice: sch/%.sch $(wildcard sch/*.sym) $(wildcard sch/*.sch)
	@mkdir -p build $(HOME)/.xschem
	cd sch && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# each block's shortest bench once at the crossings of the specification's
# ranges (crossings/visor_quant.toml); outside CI, results recorded in doc/
CROSSING_BENCHES := switch preamp regen clkgen bias startup swingloop trimref vcmx gainloop noise
CROSSING_CORNERS := ss_hot_low ff_hot_low ss_passives_fast ff_passives_slow
crossings: netlists
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "== $$bench $$corner"; \
		signoff sim crossings/visor_quant.toml $$bench --corner $$corner -j 2 \
			> build/crossings/$$bench.$$corner.log 2>&1; \
		grep -E "^$$bench |^row " build/crossings/$$bench.$$corner.log || tail -n 3 build/crossings/$$bench.$$corner.log; \
	done; done

# staircase power at tt by block class, one ammeter a class in a copy of
# the macro; outside CI, the README's power table comes from its output
STAIRCASE_TT := build/signoff/visor_quant.sim.staircase/spec/staircase/tt
power: netlists
	@mkdir -p build/power
	signoff sim signoff/visor_quant.toml staircase --corner tt > build/power/staircase.log 2>&1
	python3 benches/power_split.py $(STAIRCASE_TT) build/power/split > build/power/split.txt
	@cat build/power/split.txt

# model: its unit tests, then the SQNR bench at tt on the extracted slice
model: netlists layout
	python3 -m unittest tests.test_model tests.test_loop tests.test_search tests.test_trim
	signoff sim signoff/visor_quant.toml sqnr --corner tt --out build/model

# logic: the trim search against the model in Icarus, then its OpenROAD flow
logic:
	python3 -m unittest tests.test_trim_logic
	@mkdir -p build/logic/search build/logic/flow
	SIGNOFF_DIR=$(CURDIR)/build/logic/search python3 benches/trim_logic.py
	SIGNOFF_DIR=$(CURDIR)/build/logic/flow python3 benches/trim_flow.py

# layout: each leaf cell's Magic script, then the slice from their GDS; the
# slice is compared against its schematic without the wire estimates
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAF_LAYOUTS := vq_ladder vq_subtractor vq_preamp vq_trimdac vq_latch vq_c2c vq_clklocal
layout: build/layout/vq_slice.gds build/lvs/vq_slice.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/columns.tcl layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test build/layout/$*.gds -nt $< || { tail -n 5 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

build/layout/vq_slice.gds: $(addprefix build/layout/,$(addsuffix .gds,$(LEAF_LAYOUTS)))
build/layout/vq_slice.gds: layout/vq_slice.tcl layout/draw.tcl
	$(MAGIC) $< < /dev/null > build/layout/vq_slice.log 2>&1
	@test build/layout/vq_slice.gds -nt $< || { tail -n 5 build/layout/vq_slice.log; echo "magic wrote no $@"; exit 1; }
	python3 layout/extblock.py $@

build/lvs/vq_slice.spice: build/vq_slice.spice
	@mkdir -p build/lvs
	grep -v '^CW' $< > $@

doc/vq_slice.png: build/layout/vq_slice.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

# whole-macro delay at every corner and both temperatures; outside CI, its
# figures against the column deck's are in doc/delay_column.rst
delay-macro: netlists
	@mkdir -p build/macro
	@status=0; for corner in tt slow fast; do \
		signoff sim macro/visor_quant.toml delay_macro --corner $$corner --at temp=-40,105 -j 2 \
			--out build/macro/$$corner > build/macro/$$corner.log 2>&1 || status=1; \
		grep -E "delay_ps|delay_s[0-9]+_(rise|fall)_ps" build/macro/$$corner.log || tail -n 3 build/macro/$$corner.log; \
	done; exit $$status

clean:
	rm -rf build
