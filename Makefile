# wachi-sampler build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
FLOW_TOP ?= pll_logic
CROSSINGS := ss_cold,ff_hot_low,ss_passive_low,ff_passive_high
RING_CORNERS := tt ss ss_wire2x ff

.PHONY: setup cosim test test-python test-rtl signoff ring ring-corners ring-corners-plot area pump pidtc divider duty model lock flow crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

cosim:
	bash tools/build_cosim.sh

test-python: setup
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test: test-python test-rtl signoff

ring: setup
	$(SIGNOFF) sim $(CONFIG) ring --corner tt
	$(PYTHON) tools/plot_ring.py doc/plots/ring_tt.png build/signoff/pll.sim.ring/spec/ring/tt_temp_-40 build/signoff/pll.sim.ring/spec/ring/tt_temp_125

# Run the corners one after another on one core, 30 to 60 minutes in all
ring-corners: setup
	for corner in $(RING_CORNERS); do \
		$(SIGNOFF) sim -j 1 --out build/signoff/ring.$$corner $(CONFIG) ring --corner $$corner || exit 1; \
	done
	$(MAKE) ring-corners-plot

ring-corners-plot: setup
	$(PYTHON) tools/plot_ring.py --by-corner doc/plots/ring_corners.png \
		$(foreach corner,$(RING_CORNERS),build/signoff/ring.$(corner)/spec/ring/$(corner)_temp_-40 build/signoff/ring.$(corner)/spec/ring/$(corner)_temp_125)

area:
	$(PYTHON) tools/area.py cells/*.sp

pump: setup
	$(SIGNOFF) sim $(CONFIG) pump --corner tt

pidtc: setup
	$(SIGNOFF) sim $(CONFIG) pidtc --corner tt

duty: setup cosim
	$(SIGNOFF) sim $(CONFIG) duty --corner tt --at mc_seed=1 --out build/signoff/duty
	$(PYTHON) tools/plot_duty.py doc/plots/duty_tt.png build/signoff/duty/spec/duty/tt_duty_in_40_mc_seed_1.0 build/signoff/duty/spec/duty/tt_duty_in_60_mc_seed_1.0

divider: setup
	$(SIGNOFF) sim $(CONFIG) divider --corner tt

model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) tools/plot_phase_noise.py build/signoff/pll.sim.model/spec/model/tt/phase_noise_by_source.txt doc/plots/phase_noise_tt.png

lock: setup cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_tt.png

flow: setup
	PYTHONPATH=. $(PYTHON) benches/flow.py --top $(FLOW_TOP)

crossings: setup
	$(SIGNOFF) sim signoff/crossings.toml ring pump pidtc divider --corner $(CROSSINGS) --at mc_seed=1 --out build/signoff/crossings
	$(PYTHON) tools/crossings_table.py build/signoff/crossings/spec/values.csv > build/signoff/crossings/table.md

clean:
	rm -rf build
