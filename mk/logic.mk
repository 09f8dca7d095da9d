LOGIC_SOURCES := rtl/barreg_logic.sv
LOGIC_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# cells kept away from abc
LOGIC_DONT_USE := *lpflow* *probe* *clkbuf* *clkinv* *clkdly* *dlygate* *dlymetal* \
	*dlclkp* *sdlclkp* *bufbuf* *bufinv* *decap* *fill* *tap* *diode* *conb* \
	*macro_sparecell* *_16 *_12 *_8

define LOGIC_YOSYS
read_liberty -lib $(LOGIC_LIBERTY);
read_slang $(LOGIC_SOURCES);
hierarchy -check -top barreg_logic;
synth -top barreg_logic -flatten;
dfflibmap -liberty $(LOGIC_LIBERTY) -dont_use *lpflow* -dont_use *probe*;
opt_clean;
abc -liberty $(LOGIC_LIBERTY) $(addprefix -dont_use ,$(LOGIC_DONT_USE));
opt_clean -purge;
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
check -assert -noinit;
stat -liberty $(LOGIC_LIBERTY);
write_json build/barreg_logic.json.part
endef

.PHONY: logic
logic: build/barreg_logic.spice

# abc hangs on a long TMPDIR, so yosys runs with the system default
build/barreg_logic.json: $(LOGIC_SOURCES) mk/logic.mk
	@test -n "$(PDK_ROOT)" || { echo "logic: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_LIBERTY)" || { echo "logic: missing $(LOGIC_LIBERTY)" >&2; exit 1; }
	@mkdir -p build
	env -u TMPDIR yosys -q -l build/barreg_logic.yosys.log -p '$(strip $(subst $(newline), ,$(LOGIC_YOSYS)))'
	mv build/barreg_logic.json.part $@

# the transistor benches simulate the logic as the stock flow routes it, clock tree included
LOGIC_ROUTED = build/flow/results/sky130hd/barreg_logic/base/6_final.v

$(LOGIC_ROUTED): $(LOGIC_SOURCES) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/timing.tcl scripts/logic_flow.py
	@mkdir -p build
	python3 scripts/logic_flow.py --work build/flow >build/logic_flow.log 2>&1 || { tail -20 build/logic_flow.log >&2; exit 1; }
	@test -s $@ || { echo "logic: the flow wrote no $@" >&2; exit 1; }

build/barreg_logic_routed.json: $(LOGIC_ROUTED)
	yosys -q -p 'read_liberty -lib $(LOGIC_LIBERTY); read_verilog $<; hierarchy -check -top barreg_logic; write_json $@.part'
	mv $@.part $@

build/barreg_logic.spice: build/barreg_logic_routed.json build/barreg_logic.json scripts/logic_spice.py
	@test -f "$(LOGIC_KIT_SPICE)" || { echo "logic: missing $(LOGIC_KIT_SPICE)" >&2; exit 1; }
	python3 scripts/logic_spice.py build/barreg_logic_routed.json --top barreg_logic --kit $(LOGIC_KIT_SPICE) \
		--port-order build/barreg_logic.json -o $@

define newline


endef

# mapped netlist in Verilog, for the Icarus power-up test with the kit's cell models
logic: build/barreg_logic.v

build/barreg_logic.v: build/barreg_logic.json
	yosys -q -p 'read_json $<; write_verilog -noattr $@.part'
	mv $@.part $@

.PHONY: logic_bench
logic_bench: logic
	@mkdir -p build/logic_bench
	SIGNOFF_DIR=$(CURDIR)/build/logic_bench python3 scripts/logic_bench.py
