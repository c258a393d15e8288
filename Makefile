# visor-quant netlists, built from the xschem schematics into build/
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard sch/vq_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists crossings clean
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

clean:
	rm -rf build
