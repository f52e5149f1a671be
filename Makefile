# ----------------------------------------------------------------------------
# Makefile    Coatrap main job and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOPDIR  = build/signoff/coatrap.sim.loop/spec/loop/$(CORNER)

.PHONY: all loop test unit preset signoff vco blocks

# ---------------------------------------------------------------- main job
all: loop

loop:
	signoff sim signoff/coatrap.toml loop --corner $(CORNER)
	mkdir -p doc/plots
	cp $(LOOPDIR)/lock_transient.png doc/plots/lock_$(CORNER).png

vco:
	signoff sim signoff/coatrap.toml vco --corner $(CORNER)

# ---------------------------------------------------------------- tests
test: unit preset signoff

unit:
	$(PYTHON) -m pytest -q tests

preset:
	benches/run_block.sh benches/blocks/lpf_preset.sp slow
	$(PYTHON) benches/check_figures.py build/blocks/lpf_preset/slow/run.log \
	    c1_residual_mv_low\<=5 c1_residual_mv_high\<=5

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---------------------------------------------------------------- block testbenches, outside sign-off
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

blocks:
	for deck in $(BLOCK_DECKS); do benches/run_block.sh $$deck $(CORNER) || exit 1; done
