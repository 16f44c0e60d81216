CONFIG := signoff/bloss.toml
SIGNOFF := signoff
CORNER ?= tt
CODE ?= 7
GDS := build/layout/bloss_th.gds
FINGERS := build/layout/bloss_th.fingers.spice

.PHONY: l1 check unit sim results cpu l1-ss-hot vga-code0-ff-cold convergence convergence-tolerance convergence-windows window-runs convergence-base-l1 convergence-tight-l1 convergence-base-sfdr convergence-tight-sfdr crossings layout layout-gds layout-picture codes l2c l2c-sfdr plots budget budget-runs model-l2c wake-ss-hot wake-ss-hot-ci wake-ss-hot-3us

# The L1 and L2C carriers and tanks, so that a target that names its own conditions gets no runs
# of the other band's rows
L1 := --at fin=1575.42e6 --at ctank=4.662p
L1_SFDR := --at fin=1575.46875e6 --at ctank=4.662p
L2C := --at fin=1227.6e6 --at ctank=7.8p
L2C_SFDR := --at fin=1227.65625e6 --at ctank=7.8p

# The commit and the changed sources, noted before a recorded run
TREE = (git rev-parse --short HEAD && git status --porcelain --untracked-files=no -- circuits layout benches signoff model)

# Corner supplies, so that rows run at another supply do not add runs to the main job
VDD_tt := 1.2
VDD_ss_cold := 1.08
VDD_ss_hot := 1.08
VDD_ff_cold := 1.32
VDD_ff_hot := 1.32

# Main job: the whole chain at one corner, gain and IF, with the extracted track-and-hold built
# first when it is missing or older than its sources.
# signoff sim also judges every l1 row at the forced code (gain_low at code 7, say), so the job
# passes when the chain printed both figures, and fails when either is missing.
l1: $(FINGERS)
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) l1 --corner $(CORNER) --at code=$(CODE) --at offset_mv=0 --at vdd=$(VDD_$(CORNER)) $(L1) --out build/l1 | tee build/l1.log
	@grep -Eq '(^|[ ,])gain_db=-?[0-9]' build/l1.log && grep -Eq '(^|[ ,])if_mhz=[0-9]' build/l1.log

# What CI runs.
check:
	tests/check

unit:
	@for suite in tests/*.test; do tclsh $$suite || exit 1; done

# One bench at one corner: make sim BENCH=noise CORNER=ss_hot
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tables of the last whole sign-off run, and the minutes of each of its runs by bench
results:
	tclsh benches/design/results.tcl build/signoff/bloss doc/results.md build/signoff/bloss_th

cpu:
	tclsh benches/design/cpu.tcl build/signoff/bloss
	tclsh benches/design/cpu.tcl build/signoff/bloss_th

# Recorded runs outside CI
l1-ss-hot:
	$(SIGNOFF) sim $(CONFIG) l1 --corner ss_hot --at code=7 --at offset_mv=0 --at vdd=1.08 $(L1)

vga-code0-ff-cold:
	$(SIGNOFF) sim benches/design/design.toml vga --corner ff_cold --at code=0

convergence: convergence-tolerance convergence-windows

convergence-tolerance: convergence-base-l1 convergence-tight-l1 convergence-base-sfdr convergence-tight-sfdr
	tclsh benches/design/convergence.tcl tolerance build/convergence doc/runs/tolerance.md

# A sim exits non-zero when any row misses at the forced conditions (gain_low at code 7, say),
# so its status is ignored here and the comparison fails on a missing figure instead.
convergence-base-l1: $(FINGERS)
	-$(SIGNOFF) sim $(CONFIG) l1 --corner tt --at code=7 --at offset_mv=0 --at vdd=1.2 $(L1) --out build/convergence/base_l1

convergence-tight-l1: $(FINGERS)
	-$(SIGNOFF) sim benches/design/convergence.toml l1 --corner tt --at code=7 --at offset_mv=0 --at vdd=1.2 --at tmax=10p --out build/convergence/tight_l1

convergence-base-sfdr: $(FINGERS)
	-$(SIGNOFF) sim $(CONFIG) sfdr --corner tt $(L1_SFDR) --out build/convergence/base_sfdr

convergence-tight-sfdr: $(FINGERS)
	-$(SIGNOFF) sim benches/design/convergence.toml sfdr --corner tt --at tmax=10p --out build/convergence/tight_sfdr

# Window runs: l1 at each record length (settle and record periods), which also covers the
# mismatch record, and the settle periods of sfdr and th. Two at a time.
WINDOWS := build/convergence/windows
WINDOW_CORNERS := tt ss_cold
L1_WINDOWS := 6-16 3-16 2-16 6-8 4-12 4-8 3-8 2-8 3-6 2-6 2-4
SETTLES := 6 3
WINDOW_RUNS := $(foreach corner,$(WINDOW_CORNERS),$(foreach window,$(L1_WINDOWS),$(WINDOWS)/l1-$(corner)-$(window).cpu) \
	$(foreach settle,$(SETTLES),$(WINDOWS)/sfdr-$(corner)-$(settle).cpu $(WINDOWS)/th-$(corner)-$(settle).cpu))
field = $(word $(1),$(subst -, ,$(2)))
TIMED = /usr/bin/time -f %U -o

convergence-windows:
	rm -rf $(WINDOWS)
	$(MAKE) -j 2 window-runs
	tclsh benches/design/convergence.tcl windows $(WINDOWS) doc/runs/convergence.md

window-runs: $(WINDOW_RUNS)

# Each run leaves its CPU seconds and its tree beside its folder. Its status is ignored as above.
$(WINDOWS)/l1-%.cpu: $(FINGERS)
	@mkdir -p $(WINDOWS)
	@$(TREE) > $(WINDOWS)/l1-$*.tree
	-$(TIMED) $@ $(SIGNOFF) sim $(CONFIG) l1 --corner $(call field,1,$*) --at code=7 --at offset_mv=0 --at vdd=$(VDD_$(call field,1,$*)) $(L1) \
		--at nsettle=$(call field,2,$*) --at nwin=$(call field,3,$*) --out $(WINDOWS)/l1-$* > $(WINDOWS)/l1-$*.log 2>&1

$(WINDOWS)/sfdr-%.cpu: $(FINGERS)
	@mkdir -p $(WINDOWS)
	@$(TREE) > $(WINDOWS)/sfdr-$*.tree
	-$(TIMED) $@ $(SIGNOFF) sim $(CONFIG) sfdr --corner $(call field,1,$*) --at nsettle=$(call field,2,$*) $(L1_SFDR) --out $(WINDOWS)/sfdr-$* > $(WINDOWS)/sfdr-$*.log 2>&1

$(WINDOWS)/th-%.cpu: $(FINGERS)
	@mkdir -p $(WINDOWS)
	@$(TREE) > $(WINDOWS)/th-$*.tree
	-$(TIMED) $@ $(SIGNOFF) sim signoff/bloss_th.toml th --corner $(call field,1,$*) --at nsettle=$(call field,2,$*) --out $(WINDOWS)/th-$* > $(WINDOWS)/th-$*.log 2>&1

# Shortest benches where the corner ranges cross, on 6 cores. A run that misses a row exits
# non-zero, so both statuses are ignored and the record shows the misses.
crossings:
	@mkdir -p build/crossings
	@$(TREE) > build/crossings/tree.txt
	-$(SIGNOFF) run benches/design/crossings.toml -j 6 --out build/crossings/rows
	-$(SIGNOFF) sim benches/design/crossings.toml vga --at code=0,7 -j 6 --out build/crossings/vga
	tclsh benches/design/results.tcl -crossings build/crossings doc/runs/crossings.md

# Drawn track-and-hold under build/layout. Magic's GDS lacks the rppd's EXTBlock, added after.
define draw
magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bloss_th.tcl < /dev/null
$(PYTHON_EXE) layout/extblock.py $(GDS)
endef

# The netlist that the benches simulate: Magic's extraction with each device's fingers joined.
# The extraction is taken with the joined netlist unset, because it is made from it.
define extract
$(SIGNOFF) extract -D fingers= signoff/bloss_th.toml bloss_th
tclsh layout/fingers.tcl build/extracted/bloss_th.spice $(FINGERS)
endef

# layout and layout-gds always redraw, because the check and the layout fault rely on a fresh
# build. The benches' targets depend on the files, which are redrawn only when a source changed.
layout-gds:
	$(draw)

layout: layout-gds
	$(extract)

$(GDS): layout/bloss_th.tcl layout/extblock.py
	$(draw)

$(FINGERS): $(GDS) layout/fingers.tcl circuits/bloss_th.spice
	$(extract)

# Picture of the drawn layout for the docs, not run by CI
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/bloss_th.gds doc/layout_th.png

# Gain at every code and corner, extracted, for the datasheet. Each corner's sim judges
# gain_top and gain_low at every code, so its status is ignored and the record fails on a
# missing figure instead.
codes: codes-tt codes-ss_cold codes-ss_hot codes-ff_cold codes-ff_hot
	@mkdir -p build/plots
	tclsh benches/design/codes.tcl l1 build/codes doc/runs/codes.md build/plots/gain_codes.dat

# Every code at one corner: $(1) the record's folder, $(2) the corner, $(3) the carrier
define code_sweep
	@mkdir -p build/$(1)
	@$(TREE) > build/$(1)/$(2).tree
	-$(SIGNOFF) sim $(CONFIG) l1 --corner $(2) --at code=0,1,2,3,4,5,6,7 --at offset_mv=0 --at vdd=$(VDD_$(2)) $(3) -j 4 --out build/$(1)/$(2)
endef

codes-%: $(FINGERS)
	$(call code_sweep,codes,$*,$(L1))

# L2C at every code and corner, and its SFDR at the four corners that CI does not run, extracted.
# The tank before the IP is retuned for the band. Statuses are ignored as in make codes.
l2c: l2c-tt l2c-ss_cold l2c-ss_hot l2c-ff_cold l2c-ff_hot l2c-sfdr
	@mkdir -p build/plots
	tclsh benches/design/codes.tcl l2c build/l2c doc/runs/l2c.md build/plots/gain_codes_l2c.dat

l2c-%: $(FINGERS)
	$(call code_sweep,l2c,$*,$(L2C))

l2c-sfdr: $(FINGERS)
	@mkdir -p build/l2c
	@$(TREE) > build/l2c/sfdr.tree
	-$(SIGNOFF) sim $(CONFIG) sfdr --corner tt,ss_hot,ff_cold,ff_hot $(L2C_SFDR) -j 4 --out build/l2c/sfdr

# The datasheet's plots, from the last whole sign-off run (build/signoff/bloss) and make codes
RUN := build/signoff/bloss/spec
plots:
	tclsh benches/design/plotdata.tcl sfdr $(RUN)/sfdr/tt build/plots/sfdr_spectrum.dat
	tclsh benches/design/plotdata.tcl sfdr $(RUN)/model_sfdr/tt build/plots/model_spectrum.dat
	tclsh benches/design/plotdata.tcl noise $(RUN)/noise/tt_temp_105 build/plots/noise_aliases.dat
	gnuplot doc/plots/datasheet.gp

# Noise data and power split behind the error budget, tt, extracted track-and-hold, not run by CI
budget-runs: $(FINGERS)
	@mkdir -p build/budget
	@$(TREE) > build/budget/tree.txt
	$(SIGNOFF) sim benches/design/budget.toml noise --corner tt --out build/budget/noise_tt
	$(SIGNOFF) sim benches/design/budget.toml power --corner tt --out build/budget/power_tt

budget:
	tclsh budget/budget.tcl budget/bloss.params

# The model's L2C top-code gain against the transistors' at every corner, extracted, not run by
# CI. The l1 runs at the L2C carrier miss the L1 rows, so both statuses are ignored and the
# record fails on a missing figure instead.
MODEL_L2C := build/model_l2c
model-l2c: model-l2c-tt model-l2c-ss_cold model-l2c-ss_hot model-l2c-ff_cold model-l2c-ff_hot
	tclsh benches/model/l2c.tcl $(MODEL_L2C) doc/runs/model-l2c.md

model-l2c-%: $(FINGERS)
	@mkdir -p $(MODEL_L2C)
	@$(TREE) > $(MODEL_L2C)/$*.tree
	-$(SIGNOFF) sim $(CONFIG) model_sfdr --corner $* --out $(MODEL_L2C)/$*/model_sfdr
	-$(SIGNOFF) sim $(CONFIG) l1 --corner $* --at code=7 --at offset_mv=0 --at vdd=$(VDD_$*) $(L2C) --out $(MODEL_L2C)/$*/l1

# Wake-up at ss_hot: the wake bench at its own length, as CI runs it, and for 3 us, with the
# differential output offset at 3 us, extracted track-and-hold, not run by CI. Each sim's status
# is ignored, so that a missed row still gets its record, which fails on a missing figure instead.
WAKE := build/wake_ss_hot
wake-ss-hot: wake-ss-hot-ci wake-ss-hot-3us
	tclsh benches/design/wake.tcl $(WAKE) doc/runs/wake-ss-hot.md

wake-ss-hot-ci: $(FINGERS)
	@mkdir -p $(WAKE)
	@$(TREE) > $(WAKE)/ci.tree
	@rm -rf $(WAKE)/ci
	-$(TIMED) $(WAKE)/ci.cpu $(SIGNOFF) sim $(CONFIG) wake --corner ss_hot --out $(WAKE)/ci > $(WAKE)/ci.log 2>&1

wake-ss-hot-3us: $(FINGERS)
	@mkdir -p $(WAKE)
	@$(TREE) > $(WAKE)/3us.tree
	@rm -rf $(WAKE)/3us
	-$(TIMED) $(WAKE)/3us.cpu $(SIGNOFF) sim $(CONFIG) wake --corner ss_hot --at twake=3u --out $(WAKE)/3us > $(WAKE)/3us.log 2>&1
