# visor-quant netlists, built from the xschem schematics into build/
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard sch/vq_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem comments the top level's .subckt out, so it is restored here.
build/%.spice: sch/%.sch $(wildcard sch/*.sym)
	@mkdir -p build $(HOME)/.xschem
	cd sch && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build -N $*.spice $*.sch
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
