# ==============================================================================
# Makefile        ducq4 benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ducq4.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: test pytest signoff layout osc loop loop-whole model noise bandhold divider budget logic flow model-build sweeps blocks crossings clean

# tests and sign-off
# The tests run beside the sign-off, which draws on every core for most of an
# hour, and each output line is printed whole.
test: layout
	@$(MAKE) --no-print-directory -j2 --output-sync=line pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# drawn blocks, subcells first, and their netlists for simulation, under build/layout
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES  := ducq4_div2 ducq4_phbuf ducq4_fbbuf ducq4_vco_bank ducq4_vco_bias
DRAWN   := ducq4_quad ducq4_vco

layout:
	rm -rf build/layout && mkdir -p build/layout
	@for cell in $(LEAVES) $(DRAWN); do \
	  echo "== magic layout/$$cell.tcl"; \
	  (cd build/layout && $(MAGIC) ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) || exit 1; \
	  test -s build/layout/$$cell.mag || { echo "no $$cell.mag, see build/layout/$$cell.log"; exit 1; }; \
	done
	@for cell in $(DRAWN); do \
	  echo "== magic layout/ducq4_extract.tcl $$cell"; \
	  (cd build/layout && CELL=$$cell $(MAGIC) ../../layout/ducq4_extract.tcl < /dev/null > $${cell}_extract.log 2>&1); \
	  grep -q "^X" build/layout/$${cell}_sim.spice || { echo "no $$cell netlist, see build/layout/$${cell}_extract.log"; exit 1; }; \
	done

# command bench with its stages shown
# signoff sim shows a command bench's output only when the bench ends, so the
# run's command.log is followed on the terminal meanwhile. The last run's log is
# removed first so that none of it is shown again, and tail is tied to the
# recipe's shell so that an interrupted bench leaves none behind. The target
# exits with signoff sim's own status.
define sim_staged
@log=build/signoff/$(basename $(notdir $(1))).sim.$(2)/spec/$(2)/$(3)/command.log; \
rm -f $$log; echo "signoff sim $(1) $(2) --corner $(3)"; \
tail --pid=$$$$ -s 0.2 -n +1 -F $$log 2>/dev/null & follower=$$!; \
signoff sim $(1) $(2) --corner $(3); status=$$?; \
sleep 1; kill $$follower; exit $$status
endef

# benches at one corner
osc: layout
	signoff sim $(CONFIG) osc --corner $(CORNER)

loop: layout
	$(call sim_staged,$(CONFIG),loop,$(CORNER))

model: layout
	$(call sim_staged,$(CONFIG),model,$(CORNER))

noise: layout
	$(call sim_staged,$(CONFIG),noise,tt)

bandhold: layout
	$(call sim_staged,$(CONFIG),bandhold,$(CORNER))

divider: layout
	signoff sim $(CONFIG) divider --corner $(CORNER) --samples 30

# one-sigma mismatch sensitivities of the drawn group, outside CI
budget: layout
	$(call sim_staged,benches/blocks.toml,budget,$(CORNER))

# whole transistor loop, 110 to 118 reference cycles, outside CI
loop-whole: layout
	$(call sim_staged,benches/blocks.toml,loop_whole,$(CORNER))

logic:
	signoff sim $(CONFIG) logic

# logic through the stock OpenROAD flow, timed at slow and fast
flow:
	signoff sim $(CONFIG) flow

# oscillator OSDI and logic library of the model, under build/model
model-build:
	$(PYTHON) model/loopmodel.py build

# longer sweeps
sweeps: layout
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) osc --corner $$corner; \
	  signoff sim $(CONFIG) loop --corner $$corner; \
	  signoff sim benches/blocks.toml loop_whole --corner $$corner; \
	done

clean:
	rm -rf build

# block benches and the loop ladder
BLOCKS := refbuf div16 div2 cp bias hold drift varbias ladder

blocks:
	for bench in $(BLOCKS); do \
	  signoff sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# block benches at the range crossings, recorded in doc/crossings.md
crossings: layout
	$(PYTHON) benches/crossings.py
