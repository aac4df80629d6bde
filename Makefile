SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(CONFIGS))
COSIM := build/cosim/kinvo_seq.so

.PHONY: all build cosim typical test pytest signoff review clean

all: typical

build: cosim

cosim: $(COSIM)

# vlnggen names its output after the first .v file it is given; with .sv
# sources it writes ".so", which is renamed here
$(COSIM): rtl/kinvo_seq_cosim.sv rtl/kinvo_seq.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp $^ build/cosim/
	cd build/cosim && ngspice vlnggen kinvo_seq_cosim.sv kinvo_seq.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

typical: build
	$(SIGNOFF) sim signoff/kinvo.toml wake --corner tt --samples 0

test: build pytest signoff review

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# block benches that no locked row runs, for the design review's cases; they run side by side
REVIEW := tankc det rewake osc

review: build
	@status=0; pids=""; for bench in $(REVIEW); do \
	  $(SIGNOFF) sim signoff/kinvo.toml $$bench --corner tt > build/review.$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(REVIEW); do cat build/review.$$bench.log; done; exit $$status

clean:
	rm -rf build
