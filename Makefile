CONFIG := signoff/bloss.toml
SIGNOFF := signoff
CORNER ?= tt
CODE ?= 7

.PHONY: l1 check unit sim results l1-ss-hot vga-code0-ff-cold convergence convergence-base-l1 convergence-tight-l1 convergence-base-sfdr convergence-tight-sfdr

# Main job: the whole chain at one corner, gain and IF.
l1:
	$(SIGNOFF) sim $(CONFIG) l1 --corner $(CORNER) --at code=$(CODE) --at offset_mv=0

# What CI runs.
check:
	tests/check

unit:
	@for suite in tests/*.test; do tclsh $$suite || exit 1; done

# One bench at one corner: make sim BENCH=noise CORNER=ss_hot
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tables of the last whole sign-off run
results:
	tclsh benches/design/results.tcl build/signoff/bloss doc/results.md

# Recorded runs outside CI
l1-ss-hot:
	$(SIGNOFF) sim $(CONFIG) l1 --corner ss_hot --at code=7

vga-code0-ff-cold:
	$(SIGNOFF) sim benches/design/design.toml vga --corner ff_cold --at code=0

convergence: convergence-base-l1 convergence-tight-l1 convergence-base-sfdr convergence-tight-sfdr
	tclsh benches/design/convergence.tcl build/convergence doc/runs/convergence.md

# A sim exits non-zero when any row misses at the forced conditions (gain_low at code 7, say),
# so its status is ignored here and the comparison fails on a missing figure instead.
convergence-base-l1:
	-$(SIGNOFF) sim $(CONFIG) l1 --corner tt --at code=7 --at offset_mv=0 --out build/convergence/base_l1

convergence-tight-l1:
	-$(SIGNOFF) sim benches/design/convergence.toml l1 --corner tt --at code=7 --at tmax=10p --out build/convergence/tight_l1

convergence-base-sfdr:
	-$(SIGNOFF) sim $(CONFIG) sfdr --corner tt --out build/convergence/base_sfdr

convergence-tight-sfdr:
	-$(SIGNOFF) sim benches/design/convergence.toml sfdr --corner tt --at tmax=10p --out build/convergence/tight_sfdr
