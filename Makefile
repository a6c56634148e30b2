# Grus-Wake build and checks

CONFIG   := signoff/grus_wake.toml
CORNER   ?= tt
BENCHES  := trim drift dnl wake supply psrr loop startup

.PHONY: all rtl test trim lock $(addprefix bench-,$(BENCHES)) clean

all: rtl

rtl: build/rtl/trim_search.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_search -o $@ $<

# Main job: the co-simulated trim search at one corner
trim: rtl
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

# One bench at one corner while designing
$(addprefix bench-,$(BENCHES)): bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

lock:
	signoff lock

# Every configuration, as CI runs it
test: rtl
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
