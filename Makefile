# visor-quant netlists, built from the xschem schematics into build/
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard sch/vq_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

build/%.spice: sch/%.sch $(wildcard sch/*.sym) $(wildcard sch/*.sch)
	@mkdir -p build $(HOME)/.xschem
	cd sch && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
