# Impasta DLL: build, test and main runs.
#   make loop    the 400 MHz lock at the typical corner (transistors + logic), its figures,
#                and doc/plots/lock_tt.png
#   make test    measurement-code tests, the logic's lint, self-checking bench and reset test
#   make line    the delay-line bench at the typical corner, both temperature ends, and
#                doc/plots/tuning_tt.png
#   make line-compare  the same at 125 C on the extracted line and its bare schematic, and
#                doc/plots/tuning_extracted_tt.png
#   make flow    the logic through the kit's stock OpenROAD flow (build/flow) and its figures
#   make layout  the delay line's GDS from layout/dll_line.tcl (Magic, batch); every sign-off
#                configuration simulates it extracted
#   make layout-plot  doc/plots/line_layout.png from that GDS (KLayout's Python module)
#   make signoff the whole sign-off run (what CI runs), ending in its verdict line
#   make long-rows     spe, jitter and compare at their corners, outside CI
#                      (sweeps/rows.toml)
#   make crossings     every block's shortest bench, the line bench and loop400 at the four
#                      crossings of the specification's ranges, outside CI (sweeps/crossings.toml)
# Sign-off runs need the project's `signoff` command on PATH (README).

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/impasta.toml
SIMDIR  := build/signoff/impasta.sim.loop400/spec/loop400/tt
LINEDIR := build/signoff/impasta.sim.line/spec/line

.PHONY: all logic loop line line-compare flow layout layout-plot test pytest signoff long-rows crossings pending clean

all: logic

include logic.mk

logic: logic-cosim

loop: logic-cosim layout
	signoff sim $(CONFIG) loop400 --corner tt
	$(PYTHON) benches/plot_lock.py $(SIMDIR)/loop400.txt -o doc/plots/lock_tt.png \
		--vcp-p xcore.vcp_p --vcp-n xcore.vcp_n --title "loop400, tt: transistor loop with its logic"

line: layout
	signoff sim $(CONFIG) line --corner tt
	$(PYTHON) benches/plot_tuning.py $(LINEDIR)/tt_temp_125/line_table.json -o doc/plots/tuning_tt.png \
		--title "line bench, tt, 125 C: ext_clk to int_clk against span position"

# the line bench at tt, 125 C on the extracted line and on its bare schematic, and their tuning
# curves
line-compare: layout
	signoff sim $(CONFIG) line --corner tt --at temp=125 --out build/line-extracted
	signoff sim $(CONFIG) line --corner tt --at temp=125 --schematic --out build/line-schematic
	$(PYTHON) benches/plot_tuning.py build/line-extracted/spec/line/tt_temp_125/line_table.json \
		--against build/line-schematic/spec/line/tt_temp_125/line_table.json \
		--labels "extracted line" "schematic line, no wiring" -o doc/plots/tuning_extracted_tt.png \
		--title "line bench, tt, 125 C: extracted line against its bare schematic"

flow:
	tclsh flow/flow.tcl

# Magic in batch draws the line from the kit's device generators and writes the GDS only
layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/dll_line.tcl dll_line.gds </dev/null

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dll_line.gds -o doc/plots/line_layout.png --width 1400

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest logic-lint logic-bench logic-reset

signoff: logic-cosim layout
	signoff run $(CONFIG)

# each bench at every corner its rows name, one after another; any failed run fails the target
long-rows: logic-cosim layout
	status=0; for bench in jitter compare spe; do \
	  signoff sim sweeps/rows.toml $$bench || status=1; \
	done; exit $$status

# about 260 CPU minutes, half of it tworun400's four runs: three benches at a time
crossings: logic-cosim layout
	signoff run sweeps/crossings.toml -j 3

pending:
	@cat signoff/pending

clean:
	rm -rf build
