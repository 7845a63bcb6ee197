# The logic's lint, benches and d_cosim build (included by the top Makefile).

LOGIC_RTL   := rtl/dll_logic.sv rtl/dll_seq.sv rtl/dll_sync2.sv rtl/dll_reset_sync.sv
LOGIC_COSIM := rtl/dll_logic_cosim.sv $(LOGIC_RTL)
LOGIC_TB    := tb/dll_loop_model.sv tb/tb_dll_logic.sv
LOGIC_SVH   := tb/dll_counts.svh
LOGIC_OUT   := build/logic
VERILATOR   ?= verilator
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
PYTHON      ?= python3

.PHONY: logic-lint logic-bench logic-reset logic-figures logic-cosim

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module dll_logic_cosim $(LOGIC_COSIM)

# the bench's copy of the sequencer's counts
$(LOGIC_SVH): model/sequencer_counts.json model/gen_counts_svh.py
	$(PYTHON) model/gen_counts_svh.py

$(LOGIC_OUT)/bench/tb_dll_logic: $(LOGIC_RTL) $(LOGIC_TB) $(LOGIC_SVH)
	@mkdir -p $(LOGIC_OUT)
	$(VERILATOR) --binary --timing -Wno-ZERODLY -Itb --top-module tb_dll_logic \
		-Mdir $(LOGIC_OUT)/bench -o tb_dll_logic $(LOGIC_RTL) $(LOGIC_TB) \
		> $(LOGIC_OUT)/bench_build.log 2>&1 \
		|| { tail -40 $(LOGIC_OUT)/bench_build.log; exit 1; }

logic-bench: $(LOGIC_OUT)/bench/tb_dll_logic
	$(LOGIC_OUT)/bench/tb_dll_logic > $(LOGIC_OUT)/bench.log
	@grep -E '^  FAIL ' $(LOGIC_OUT)/bench.log || true
	@grep -E '^(failures|fast_clock_flagged) = |^[0-9]+ passed, [0-9]+ failed$$' $(LOGIC_OUT)/bench.log

$(LOGIC_OUT)/reset_x.vvp: $(LOGIC_RTL) tb/reset_x.sv
	@mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -g2012 -o $@ -s reset_x $(LOGIC_RTL) tb/reset_x.sv

logic-reset: $(LOGIC_OUT)/reset_x.vvp
	$(VVP) -n $< > $(LOGIC_OUT)/reset_x.log
	@grep -E '^unknown_outputs = ' $(LOGIC_OUT)/reset_x.log

# Only the figure lines reach stdout; a build or run that breaks exits non-zero.
logic-figures: $(LOGIC_OUT)/bench/tb_dll_logic $(LOGIC_OUT)/reset_x.vvp
	@$(LOGIC_OUT)/bench/tb_dll_logic > $(LOGIC_OUT)/bench.log
	@$(VVP) -n $(LOGIC_OUT)/reset_x.vvp > $(LOGIC_OUT)/reset_x.log
	@grep -E '^(failures|fast_clock_flagged) = ' $(LOGIC_OUT)/bench.log
	@grep -E '^unknown_outputs = ' $(LOGIC_OUT)/reset_x.log

# vlnggen names its output after the first *.v argument: an empty anchor file gives
# dll_logic_cosim.so; the sources themselves are read from rtl/.
$(LOGIC_OUT)/dll_logic_cosim.so: $(LOGIC_COSIM)
	@mkdir -p $(LOGIC_OUT)
	rm -rf $(LOGIC_OUT)/dll_logic_cosim_obj_dir $@
	echo "// name anchor for vlnggen; sources in rtl/" > $(LOGIC_OUT)/dll_logic_cosim.v
	cd $(LOGIC_OUT) && $(NGSPICE) vlnggen -- --top-module dll_logic_cosim dll_logic_cosim.v \
		$(addprefix $(CURDIR)/,$(LOGIC_COSIM)) > vlnggen.log 2>&1 \
		|| { tail -40 vlnggen.log; exit 1; }
	@test -f $@ || { tail -40 $(LOGIC_OUT)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

logic-cosim: $(LOGIC_OUT)/dll_logic_cosim.so
