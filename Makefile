SHELL = /bin/bash

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1; set undo_type memory'
XSCHEM_TB = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

PRIMITIVES = mos_n_s mos_n_m mos_n_l mos_p_s mos_p_m mos_p_l \
             tgate_s tgate_m tgate_l mos_n_m_d tgate_m_b \
             ring_p_s ring_p_m ring_p_l ring_n_s ring_n_m ring_n_l
PRIMITIVES += mirror_inter_n_s mirror_inter_n_m mirror_inter_n_l mirror_inter_p_s mirror_inter_p_m mirror_inter_p_l mirror_cc_n_s mirror_cc_n_m mirror_cc_n_l \
              mirror_cc_p_s mirror_cc_p_m mirror_cc_p_l diffpair_cc_n_s diffpair_cc_n_m diffpair_cc_n_l diffpair_cc_p_s diffpair_cc_p_m diffpair_cc_p_l
PRIMITIVES += mimarray_s mimarray_m mimarray_l
CASES = odd_mos_p_1 odd_mos_p_2 odd_mos_p_3 odd_mos_p_4 odd_tgate odd_mirror_inter_n odd_mirror_inter_p \
        odd_diffpair_n_1 odd_diffpair_n_2 odd_diffpair_p
PRIMITIVES += $(CASES)
RINGS = ring_p_s ring_p_m ring_p_l ring_n_s ring_n_m ring_n_l
CONFIGS = primitives sha comparator

SHA_CELLS = sha_2ch sha_bias clkgen_nol ota_fcgb cmfb_sc tgate_s1e tgate_s2 tgate_sm mimarray_cs

# ota_fcgb with its booster loops broken out, for the loop benches only
OPEN_CELLS = ota_fcgb_open

TESTBENCHES = $(patsubst xschem/tb/%.sch,build/netlist/%.spice,$(wildcard xschem/tb/tb_*.sch))

NETLISTS = $(PRIMITIVES:%=build/netlist/%.spice) $(SHA_CELLS:%=build/netlist/%.spice) $(OPEN_CELLS:%=build/netlist/%.spice) \
           $(TESTBENCHES)

.PHONY: all netlist layout signoff doc test unit ring-lvs ota-schematics clock-schematics sha-schematics clean
.PHONY: check-rings check-rings-all
.PHONY: sizing print-configs print-rings estimate

all: netlist layout signoff

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/*.sym xschem/*.sch
	@mkdir -p build/netlist
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.out 2>&1 || { cat build/netlist/$*.out; exit 1; }
	@test -s $@ || { echo "netlist: $@ was not written"; exit 1; }

# netlisted as the cells they open are, so that the benches see the same devices
$(OPEN_CELLS:%=build/netlist/%.spice): build/netlist/%.spice: xschem/tb/%.sch xschem/tb/*.sch xschem/tb/*.sym xschem/*.sym xschem/*.sch
	@mkdir -p build/netlist
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.out 2>&1 || { cat build/netlist/$*.out; exit 1; }
	@test -s $@ || { echo "netlist: $@ was not written"; exit 1; }

# testbenches are netlisted as top-level decks, without lvs_netlist
build/netlist/tb_%.spice: xschem/tb/tb_%.sch xschem/tb/*.sch xschem/tb/*.sym xschem/*.sym xschem/*.sch
	@mkdir -p build/netlist
	$(XSCHEM_TB) -o build/netlist $< >build/netlist/tb_$*.out 2>&1 || { cat build/netlist/tb_$*.out; exit 1; }
	@test -s $@ || { echo "netlist: $@ was not written"; exit 1; }

layout:
	@mkdir -p build/mag
	$(MAGIC) layout/primitives.tcl </dev/null >build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	@grep '^layout:' build/layout.out

signoff: netlist layout
	@mkdir -p build/logs
	@status=0; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml >build/logs/signoff-$$config.out 2>&1; \
	    tail -n 1 build/logs/signoff-$$config.out; \
	    tail -n 1 build/logs/signoff-$$config.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# rewrites a tracked document from the last run, which it names with its commit;
# run it on a clean tree after make signoff
doc:
	python3 benches/ron_table.py build/signoff/primitives/spec/ron doc/tgate_ron.md

# every primitive of the op-amp, CMFB, switches and Cs arrays drawn and extracted at the schematic's sizes,
# with a wiring allowance, and the op-amp's benches run on those netlists beside the schematic
ESTIMATE_BENCHES = loop loop_sample boost_loop hold_step cm_start step

# the tone bench only for current and the nominal thd and spur rows, without mismatch samples
estimate: netlist
	python3 sizing/estimate.py
	@mkdir -p build/logs
	@for side in schematic estimate; do \
	    option=; [ $$side = estimate ] && option="-D netlists=build/estimate/netlist"; \
	    echo "estimate: benches on the $$side"; \
	    signoff sim signoff/sha.toml $(ESTIMATE_BENCHES) --schematic $$option --out build/estimate/run-$$side \
	        >build/logs/estimate-$$side.out 2>&1; \
	    test -s build/estimate/run-$$side/spec/values.csv || { tail -n 20 build/logs/estimate-$$side.out; exit 1; }; \
	    signoff sim signoff/sha.toml tone --schematic --samples 0 $$option --out build/estimate/run-$$side-tone \
	        >build/logs/estimate-$$side-tone.out 2>&1; \
	    test -s build/estimate/run-$$side-tone/spec/values.csv || { tail -n 20 build/logs/estimate-$$side-tone.out; exit 1; }; \
	done
	python3 sizing/estimate_table.py --benches $(ESTIMATE_BENCHES) tone --unsampled tone \
	    --schematic build/estimate/run-schematic/spec/values.csv build/estimate/run-schematic-tone/spec/values.csv \
	    --estimate build/estimate/run-estimate/spec/values.csv build/estimate/run-estimate-tone/spec/values.csv \
	    --title "make estimate at commit $$(git describe --always --dirty)" | tee build/estimate/table.md

# reruns the ngspice sweeps, while make test reads the committed tables
sizing:
	python3 sizing/sweep.py
	python3 sizing/budget.py

unit: netlist layout
	@mkdir -p build/logs
	python3 -m unittest discover -s tests -p 'test_*.py' -v 2>&1 | tee build/logs/unit.out; exit $${PIPESTATUS[0]}

# the ring cells hold no device, so signoff's lvs refuses them and ring_lvs.tcl stands in
ring-lvs: netlist layout
	@mkdir -p build/logs
	@status=0; for cell in $(RINGS); do \
	    CELL=$$cell LAYOUT=build/mag/$$cell.mag SCHEMATIC=build/netlist/$$cell.spice \
	        timeout 120 $(MAGIC) checks/ring_lvs.tcl </dev/null >build/logs/ring-lvs-$$cell.out 2>&1; \
	    code=$$?; \
	    grep '^ring_lvs ' build/logs/ring-lvs-$$cell.out; \
	    verdict=$$(grep '^ring_lvs ' build/logs/ring-lvs-$$cell.out | tail -n 1); \
	    if [ $$code -ne 0 ] || [ "$$verdict" != "ring_lvs $$cell: match" ]; then \
	        echo "ring-lvs: $$cell failed (exit $$code), see build/logs/ring-lvs-$$cell.out"; status=1; \
	    fi; \
	done; exit $$status

# checks the layout as built, so a damaged copy can be checked too
check-rings:
	@mkdir -p build/logs
	@CELL=$(CELL) LAYOUT=build/mag/$(CELL).mag \
	    timeout 120 $(MAGIC) checks/check_rings.tcl </dev/null >build/logs/check-rings-$(CELL).out 2>&1; \
	code=$$?; \
	grep '^check_rings ' build/logs/check-rings-$(CELL).out; \
	verdict=$$(grep '^check_rings ' build/logs/check-rings-$(CELL).out | tail -n 1); \
	if [ $$code -ne 0 ] || [ "$$verdict" != "check_rings $(CELL): pass" ]; then \
	    echo "check-rings: $(CELL) failed (exit $$code), see build/logs/check-rings-$(CELL).out"; exit 1; \
	fi

# the ring cells hold no device, and a check with nothing to judge fails
RING_CHECKED = $(filter-out $(RINGS),$(PRIMITIVES))

check-rings-all: layout
	@mkdir -p build/logs
	@status=0; for cell in $(RING_CHECKED); do \
	    CELL=$$cell LAYOUT=build/mag/$$cell.mag \
	        timeout 120 $(MAGIC) checks/check_rings.tcl </dev/null >build/logs/check-rings-$$cell.out 2>&1; \
	    code=$$?; \
	    grep '^check_rings ' build/logs/check-rings-$$cell.out | grep -v ': enclosed by'; \
	    verdict=$$(grep '^check_rings ' build/logs/check-rings-$$cell.out | tail -n 1); \
	    if [ $$code -ne 0 ] || [ "$$verdict" != "check_rings $$cell: pass" ]; then \
	        echo "check-rings: $$cell failed (exit $$code), see build/logs/check-rings-$$cell.out"; status=1; \
	    fi; \
	done; exit $$status

# every part runs, so that one failure does not hide the others
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory ring-lvs || status=1; \
	$(MAKE) --no-print-directory check-rings-all || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

# core devices from sizing/sizes.json, the rest from xschem/ota/sizes.json
ota-schematics:
	python3 xschem/ota/generate.py

# clkgen_nol and its testbench tb_clock from xschem/clock/sizes.json
clock-schematics:
	python3 xschem/clock/generate.py

sha-schematics:
	python3 xschem/sha/generate.py

# .ci/run tallies its verdicts over these lists
print-configs:
	@echo $(CONFIGS)

print-rings:
	@echo $(RINGS)

clean:
	rm -rf build
