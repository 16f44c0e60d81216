CONFIG := signoff/bloss.toml
SIGNOFF := signoff
CORNER ?= tt
CODE ?= 7

.PHONY: l1 check unit sim vga-code0-ff-cold l1-ss-hot convergence

# Main job: the whole chain at one corner, gain and IF.
l1:
	$(SIGNOFF) sim $(CONFIG) l1 --corner $(CORNER) --at code=$(CODE)

# What CI runs.
check:
	tests/check

unit:
	@for suite in tests/*.test; do tclsh $$suite || exit 1; done

# One bench at one corner: make sim BENCH=noise CORNER=ss_hot
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)
