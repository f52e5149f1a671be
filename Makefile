# ----------------------------------------------------------------------------
# Makefile    Coatrap main job and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOPDIR  = build/signoff/coatrap.sim.loop/spec/loop/$(CORNER)

.PHONY: all loop loop-control test unit preset signoff vco blocks crossings

# ---------------------------------------------------------------- main job
all: loop

loop:
	signoff sim signoff/coatrap.toml loop --corner $(CORNER)
	mkdir -p doc/plots
	cp $(LOOPDIR)/lock_transient.png doc/plots/lock_$(CORNER).png

# The loop's own start at typ with the sampling path off and the helper tracking; it must not read as locked
loop-control:
	-COATRAP_LOOP_MODE=control signoff sim signoff/coatrap.toml loop --corner typ --out build/loop-control
	$(PYTHON) benches/check_figures.py build/loop-control/spec/loop/typ/command.log locked\<=0 sampling_path\<=0 \
	    start_error_ps\>=20 start_freq_error_ppm\>=100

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

# Each block's shortest testbench and the model bench at the four crossings; table in build/crossings/table.md
crossings:
	$(PYTHON) benches/crossings.py --jobs $$(nproc)

# ---------------------------------------------------------------- logic and real-number plant
LOGIC_DIR := build/logic
RTL       := rtl/coatrap_sync.sv rtl/coatrap_regs.sv rtl/coatrap_band.sv rtl/coatrap_ampcal.sv \
             rtl/coatrap_lockdet.sv rtl/coatrap_track.sv rtl/coatrap_seq.sv rtl/coatrap_ctrl.sv
PLANT     := model/plant_params.sv model/vco_model.sv model/filter_model.sv model/sampler_model.sv \
             model/helper_model.sv model/divider_model.sv model/coatrap_plant.sv
VERILATE  := verilator --binary --timing -j 1 -Wno-fatal -Wno-WIDTHEXPAND -Wno-ZERODLY -CFLAGS -O1

.PHONY: logic-bench reset-test plant-run

logic-bench:
	@$(PYTHON) tb/logic_params.py $(LOGIC_DIR)/params
	@$(VERILATE) --Mdir $(LOGIC_DIR)/obj --top-module logic_tb -o logic_tb $(PLANT) $(RTL) tb/logic_checks.sv tb/logic_tb.sv >$(LOGIC_DIR)/build.log 2>&1 \
	    || { tail -40 $(LOGIC_DIR)/build.log; exit 1; }
	@# Verilator prints its own line after $$finish; it is held back so that the figures end the output
	@$(LOGIC_DIR)/obj/logic_tb +verilator+quiet +paramdir=$(LOGIC_DIR)/params >$(LOGIC_DIR)/run.log 2>&1; \
	    status=$$?; grep -v 'Verilog [$$]finish' $(LOGIC_DIR)/run.log; exit $$status

reset-test:
	@mkdir -p build/reset
	@iverilog -g2012 -o build/reset/reset_test.vvp $(RTL) tb/reset_test.sv
	@vvp -n build/reset/reset_test.vvp

plant-run:
	mkdir -p build/plant
	$(VERILATE) --Mdir build/plant/obj --top-module plant_run -o plant_run $(PLANT) tb/plant_run.sv >build/plant/build.log 2>&1 \
	    || { tail -40 build/plant/build.log; exit 1; }
