PYTHON ?= python3
CONFIG := signoff/dll.toml
WORK := build/work
KIT_CELLS := $(sort $(shell grep -ho 'sky130_fd_sc_hd__[a-z0-9_]*' ip/*.sp))

.PHONY: loop test pytest signoff plots fits mismatch crossings sampler_crossings range_crossings kit

# The kit's cells in the IP are simulated from their own layouts, extracted with their
# junctions and wiring, because the kit's plain netlists carry neither.
kit: $(KIT_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice:
	signoff extract $(CONFIG) $*

loop: kit
	signoff sim $(CONFIG) loop --corner tt --at fin_mhz=800 -j 1 --out $(WORK)/loop

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: kit
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending | sed 's/^/  /'
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@$(PYTHON) benches/bench_times.py build/signoff/dll/spec benches/bench_allocation.csv
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

# the model's committed fits from fresh block runs at the three corners
# signoff sim exits 1 while a model row is unmet, so its status is not used here, and the fit
# generator fails on its own when a block run left no data.
fits: kit
	-signoff sim $(CONFIG) model line_fit -j 3 --out $(WORK)/fits
	for corner in tt ss_hot ff_cold; do $(PYTHON) -m model.fit $(WORK)/fits/spec/model/$$corner --line $(WORK)/fits/spec/line_fit/$$corner || exit 1; done

# the loop at tt and 800 MHz under five fixed mismatch seeds, recorded in doc/mismatch_loop.txt
mismatch: kit
	$(PYTHON) benches/mismatch_loop.py $(WORK)/mismatch doc/mismatch_loop.txt 5

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.txt
crossings: kit
	$(PYTHON) benches/crossings.py $(WORK)/crossings doc/crossings.txt

# the harmonic sampler's instant at every end of the ranges, recorded in doc/sampler_crossings.txt
sampler_crossings: kit
	$(PYTHON) benches/sampler_crossings.py $(WORK)/sampler_crossings doc/sampler_crossings.txt

# the lowest and highest rate that the search locks at every end of the ranges, recorded in
# doc/range_crossings.txt
range_crossings: kit
	$(PYTHON) benches/range_crossings.py $(WORK)/range_crossings doc/range_crossings.txt

plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/dll/spec
