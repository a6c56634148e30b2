# Grus-Wake build and checks

CONFIG   := signoff/grus_wake.toml
CORNER   ?= tt
BENCHES  := trim drift dnl wake supply psrr loop startup hold_block refresh noise

.PHONY: all rtl ctrl reset layout plot plots crossings split test trim lock flow check $(addprefix bench-,$(BENCHES)) clean

PYTHON_EXE ?= python3
JOBS       ?= $(shell nproc)
GDS        := $(addprefix build/gds/,$(addsuffix .gds,bg_core bg_trim bg_mirror bg_amp bg_startup bg_hold))

all: rtl layout

rtl: build/rtl/trim_search.vvp build/rtl/grus_wake_ctrl.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_search -o $@ $<

# The digital top, for the refresh bench's d_cosim
build/rtl/grus_wake_ctrl.vvp: rtl/grus_wake_ctrl.sv rtl/refresh_seq.sv rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -s grus_wake_ctrl -o $@ $^

# Controller testbench and reset test in Icarus, outside signoff
ctrl:
	benches/logic_bench.sh ctrl_tb cases failures

reset:
	benches/logic_bench.sh reset_tb unknown_outputs

# Drawn cells, one klayout.db script
layout: $(GDS)

$(GDS) &: layout/draw.py
	$(PYTHON_EXE) layout/draw.py build/gds

# Picture of the drawn cells for the docs
plot: doc/layout.png

doc/layout.png: $(GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $@ $(GDS)

# Datasheet plots, outside CI: the plot decks at the corners each plot needs, then doc/plot.py
PLOTS_CONFIG := signoff/plots/grus_wake_plots.toml
PLOTS_JOBS   ?= 2

plots: layout
	signoff sim $(PLOTS_CONFIG) drift trim wake psrr loop refresh --corner tt --samples 0 -j $(PLOTS_JOBS) --out build/plots/tt
	signoff sim $(PLOTS_CONFIG) wake psrr loop refresh --corner slow_cold --samples 0 -j $(PLOTS_JOBS) --out build/plots/slow_cold
	signoff sim $(PLOTS_CONFIG) wake psrr loop refresh --corner fast_hot --samples 0 -j $(PLOTS_JOBS) --out build/plots/fast_hot
	$(PYTHON_EXE) doc/plot.py build/plots doc

# Main job: the co-simulated trim search at one corner
trim: rtl
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

# One bench at one corner while designing
$(addprefix bench-,$(BENCHES)): bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# Crossings of process, resistors, supply and temperature, outside CI; doc/crossings.md keeps the figures
crossings: rtl layout
	signoff run -j $(JOBS) signoff/crossings/grus_wake_crossings.toml

# Mismatch split by source at tt, outside CI, on the loop bench's offset and the drift bench. Every
# cell runs from its schematic, since the netlist copies cannot reach an extraction.
split: rtl layout
	python3 benches/mismatch_split.py loop offset_mv all pair load stage2 bias --schematic -j $(JOBS)
	python3 benches/mismatch_split.py drift box_ppm_per_c all amp mirror mp1_mp2 core --schematic -j $(JOBS)

# grus_wake_ctrl through OpenROAD, outside sign-off; results in build/flow
flow:
	bash flow/run.sh

# Cases for the router report reader, the model's fit and the noise split, and the model's known answers in
# Icarus and in Verilator
MODEL_SIM := tests/model_sim_tb.sv rtl/grus_wake_model.sv

check:
	bash tests/flow_route_violations.sh
	python3 tests/model_fit_test.py
	python3 tests/noise_split_test.py
	mkdir -p build/model_sim
	iverilog -g2012 -s model_sim_tb -o build/model_sim/model_sim_tb.vvp $(MODEL_SIM)
	vvp -n build/model_sim/model_sim_tb.vvp
	verilator --binary --timing --quiet -j 2 -Mdir build/model_sim/verilator \
	    --top-module model_sim_tb -o model_sim_tb $(MODEL_SIM)
	build/model_sim/verilator/model_sim_tb

lock:
	signoff lock

# Every configuration, as CI runs it
test: rtl layout check
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    start=$$(date +%s); \
	    signoff run -j $(JOBS) $$config || status=1; \
	    echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
