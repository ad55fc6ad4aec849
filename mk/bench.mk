# Benchmark (specification S14): synthesis time per cell and stage, the scaling
# series and the library make on 2 cores, into reports/bench.md and
# reports/bench.tsv (scripts/bench.sh).  Not part of make test: speed is
# measured here, never by a timed test.
#   make bench                    (BENCH_BUDGET: tries per scaling cell, as
#                                  ilsynth's --budget: a count, the same on
#                                  every machine;
#                                  BENCH_PARTS: "lib scaling make" or some;
#                                  BENCH_CPUS: the cores, default "0 1")
BENCH_BUDGET ?= 20000
BENCH_CPUS ?= 0 1
BENCH_PARTS ?= lib scaling make
bench:
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL BENCH_CPUS="$(BENCH_CPUS)" BENCH_PARTS="$(BENCH_PARTS)" scripts/bench.sh $(BUILD) $(BENCH_BUDGET)

.PHONY: bench
