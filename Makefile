# Sulvane build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
FRONTEND := rtl/sulvane_frontend.sv
CALIBRATION := rtl/sulvane_calibration.sv
LOGIC := rtl/sulvane_logic.sv $(FRONTEND) $(CALIBRATION)
MODEL := model/sulvane_dac_model.sv
DAC_PARTS := ramp_low ramp_high sine
STIMULI := $(patsubst %,build/vvp/dac_%.vvp,$(DAC_PARTS)) build/vvp/power_stimulus.vvp build/vvp/trim_loop_logic.vvp \
	build/vvp/calibration_model.vvp build/vvp/model_record.vvp

.PHONY: all netlists stimuli gates layout extracted test signoff crossed clean

all: netlists stimuli gates

netlists: $(NETLISTS)

stimuli: $(STIMULI)

gates: build/gates/sulvane_frontend.spice

# Netlist a leaf schematic as its own subcircuit
# xschem exits 1 with no netlist where HOME has no .xschem folder, so make one first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# Compile the benches' logic for d_cosim
# Each part of the dac bench plays its own piece of the record, after its own settling
# The parts' parameters live here, so their programs are rebuilt when this file changes.
DAC_RAMP_LOW :=
DAC_RAMP_HIGH := -Pdac_stimulus.TOGGLE_STOP=0 -Pdac_stimulus.COPY_STOP=0 -Pdac_stimulus.RAMP_FIRST=127 \
	-Pdac_stimulus.RAMP_START=8 -Pdac_stimulus.HOLD_CODE=127
DAC_SINE := -Pdac_stimulus.TOGGLE_STOP=0 -Pdac_stimulus.COPY_STOP=0 -Pdac_stimulus.SINE_START=8 \
	-Pdac_stimulus.HOLD_CODE=128

build/vvp/dac_ramp_low.vvp: benches/dac_stimulus.sv $(FRONTEND) Makefile
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 $(DAC_RAMP_LOW) -o $@ $(filter %.sv,$^)

build/vvp/dac_ramp_high.vvp: benches/dac_stimulus.sv $(FRONTEND) Makefile
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 $(DAC_RAMP_HIGH) -o $@ $(filter %.sv,$^)

build/vvp/dac_sine.vvp: benches/dac_stimulus.sv $(FRONTEND) Makefile
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 $(DAC_SINE) -o $@ $(filter %.sv,$^)

build/vvp/power_stimulus.vvp: benches/power_stimulus.sv
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 -o $@ $^

build/vvp/trim_loop_logic.vvp: benches/trim_loop_logic.sv $(FRONTEND) $(CALIBRATION)
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 -o $@ $^

# Compile the model's programs
build/vvp/calibration_model.vvp: benches/calibration_model.sv $(MODEL) $(LOGIC)
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 -o $@ $^

build/vvp/model_record.vvp: benches/model_record.sv $(MODEL) $(FRONTEND)
	@mkdir -p build/vvp
	@echo "compile $@"
	@iverilog -g2012 -o $@ $^

# Synthesise the front end onto the kit's cells for the power bench
build/gates/sulvane_frontend.json: $(FRONTEND) scripts/synth_frontend.tcl
	@mkdir -p build/gates
	@echo "synthesise $(FRONTEND)"
	@TMPDIR=/tmp LIBERTY=$(LIBERTY) OUTPUT=$@ yosys -q -l build/gates/synth.log -c scripts/synth_frontend.tcl

build/gates/sulvane_frontend.spice: build/gates/sulvane_frontend.json scripts/gates_to_spice.py
	@python3 scripts/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Draw the source and switch array with the kit's device generators in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sulvane_array.gds

build/layout/sulvane_array.gds: layout/sulvane_array.tcl
	@mkdir -p build/layout
	@echo "draw $@"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/sulvane_array.log 2>&1
	@grep -q '^wrote $@' build/layout/sulvane_array.log || { tail -20 build/layout/sulvane_array.log; rm -f $@; exit 1; }

# Extract the drawn array for the macro's benches, without its shorted dummies
# Run after make all and make layout: signoff extract matches the layout against the schematic netlists.
extracted: build/extracted/sulvane_array_active.spice

build/extracted/sulvane_array_active.spice: build/layout/sulvane_array.gds scripts/drop_dummies.py \
		spice/sulvane_array.spice spice/sulvane_switch_matrix.spice $(NETLISTS)
	@mkdir -p build/extracted
	@echo "extract sulvane_array"
	@signoff extract signoff/sulvane_array.toml sulvane_array > build/extracted/extract.log 2>&1 \
		|| { cat build/extracted/extract.log; exit 1; }
	@python3 scripts/drop_dummies.py build/extracted/sulvane_array.spice $@

# Run each block's shortest bench once at the crossed corners, outside CI
# Each run is one signoff sim on one core with its own folder; make -j sets how many run at once.
CROSSED_CORNERS := ss_1p14V_85C ss_1p14V_m40C_bcs ff_1p14V_85C ff_1p26V_m40C ff_1p26V_85C_wcs \
	sf_1p14V_m40C sf_1p14V_85C sf_1p26V_m40C sf_1p26V_85C fs_1p14V_m40C fs_1p14V_85C fs_1p26V_m40C fs_1p26V_85C
CROSSED_DETECTOR := $(filter sf_% fs_%,$(CROSSED_CORNERS))
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,ddb inl calibration,build/crossed/$(corner)/$(bench).log)) \
	$(foreach corner,$(CROSSED_DETECTOR),build/crossed/$(corner)/pd.log)

crossed: $(CROSSED_RUNS)
	@grep -H -E '^(row |[a-z_]+ [a-z0-9_]+ .*: )' $(CROSSED_RUNS) > build/crossed/figures.txt
	@echo "crossed corners: figures in build/crossed/figures.txt"

# Run ddb and pd at the corner's own temperature, the others as their rows ask
build/crossed/%.log: all
	@mkdir -p $(@D)
	@corner=$(*D); bench=$(*F); temp=$$(echo $$corner | sed -E 's/.*_(m?[0-9]+)C.*/\1/; s/^m/-/'); \
	at=""; case $$bench in ddb|pd) at="--at temp=$$temp" ;; esac; \
	echo "crossed: $$bench at $$corner $$at"; \
	signoff sim corners/crossed.toml $$bench --corner $$corner --samples 0 $$at --out build/crossed/$$corner/$$bench \
		> $@.part 2>&1 && mv $@.part $@ || { tail -5 $@.part; exit 1; }

test:
	python3 -m pytest -v tests

signoff: all
	signoff run signoff/sulvane.toml

clean:
	rm -rf build
