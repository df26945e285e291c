PYTHON ?= python3
CONFIG := signoff/dll.toml

.PHONY: loop test pytest signoff plots

loop:
	signoff sim $(CONFIG) loop --corner tt --at fin_mhz=800

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending | sed 's/^/  /'
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@$(PYTHON) benches/bench_times.py build/signoff/dll
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/dll/spec
