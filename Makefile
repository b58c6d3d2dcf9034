# Builds and runs the delay-locked loop's benches, tests and sign-off.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dll.toml
RUNS := build/signoff/dll
PLOTS := doc/plots

.PHONY: setup test loop loop-250 line tuning line-k27 pdcp cmp signoff ci clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# main job: the closed loop at tt and 500 MHz, and its lock-transient plot
# The plot is drawn even when a row fails, and make then exits with the bench's status.
loop:
	mkdir -p $(PLOTS)
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at fref=500e6 --out $(RUNS).loop; status=$$?; \
	$(PYTHON) -m meas.plots lock $$(dirname $$(ls -d $(RUNS).loop/spec/loop/tt*/loop.txt | head -1)) \
		--out $(PLOTS)/lock_tt.png && exit $$status

line:
	$(SIGNOFF) sim $(CONFIG) line --corner tt,ss,ff -j 2

# tuning curves at tt, ss and ff with eleven control voltages a band, and their plot (outside CI)
tuning:
	mkdir -p $(PLOTS)
	$(SIGNOFF) sim benches/line_fine.toml line --corner tt,ss,ff -j 3 --out build/signoff/line_fine; status=$$?; \
	$(PYTHON) -m meas.plots tuning build/signoff/line_fine/spec/line/tt/line_curves.csv \
		build/signoff/line_fine/spec/line/ss/line_curves.csv build/signoff/line_fine/spec/line/ff/line_curves.csv \
		--out $(PLOTS)/tuning_corners.png && exit $$status

# 27 C tuning curves at the slow and fast process and supply corners, and k27 (outside CI)
line-k27:
	$(SIGNOFF) sim benches/line_k27.toml line --corner ss27,ff27 -j 2
	mkdir -p $(PLOTS)
	$(PYTHON) -m meas.plots tuning build/signoff/line_k27.sim.line/spec/line/ss27/line_curves.csv \
		build/signoff/line_k27.sim.line/spec/line/ff27/line_curves.csv --out $(PLOTS)/tuning_27c.png
	$(PYTHON) -m meas.k27 build/signoff/line_k27.sim.line/spec/line/ss27/line_curves.csv \
		build/signoff/line_k27.sim.line/spec/line/ff27/line_curves.csv

pdcp:
	$(SIGNOFF) sim $(CONFIG) pdcp --corner tt

cmp:
	$(SIGNOFF) sim $(CONFIG) cmp --corner tt

signoff:
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

ci: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Real-number model: block measurements at the corner, the model's tables and its runs
.PHONY: model agreement model-line-check model-tables

model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(RUNS).model

# the whole transistor loop and the model on one step at 500 MHz
agreement:
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt --out $(RUNS).agreement

# the model's short line against the whole line at tt, ss and ff (outside CI)
model-line-check:
	$(SIGNOFF) sim benches/model_line_check.toml line_check --corner tt,ss,ff -j 2 --out build/signoff/model_line_check

# tables for the logic bench, copied from model bench runs at tt, ss and ff (outside CI)
model-tables:
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(RUNS).model.$$corner; \
		mkdir -p tests/cases/model/$$corner; \
		cp $(RUNS).model.$$corner/spec/model/$$corner/dll_tables.svh tests/cases/model/$$corner/ || exit 1; \
	done

.PHONY: logic logic-synth

# logic bench and reset test (Icarus), and a Yosys synthesis check of the RTL
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/logic/sim

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/dll_sync.sv rtl/dll_sar.sv rtl/dll_ctrl.sv --top dll_ctrl; \
		synth -top dll_ctrl; check -assert; select -assert-none t:\$$_DLATCH_* t:\$$dlatch; stat"
	@if grep -i "warning:" build/logic/synth.log | grep -v "network is combinational"; then \
		echo "logic-synth: warnings above"; exit 1; fi

.PHONY: spacing supply drift spacing-300 spacing-more supply-rails

# phase spacing, supply tone and drift at one corner (CORNER=tt by default)
CORNER ?= tt

spacing:
	$(SIGNOFF) sim $(CONFIG) spacing --corner $(CORNER) --samples 0 --out $(RUNS).spacing

supply:
	$(SIGNOFF) sim $(CONFIG) supply --corner $(CORNER) --out $(RUNS).supply

drift:
	$(SIGNOFF) sim $(CONFIG) drift --corner $(CORNER) --out $(RUNS).drift

# 300 mismatch samples of the spacing bench at tt and their summary (outside CI, about 9 hours
# of CPU). The summary is printed even when samples fail, and make then exits with signoff's status.
spacing-300:
	$(SIGNOFF) sim $(CONFIG) spacing --corner tt --samples 300 -j 2 --out $(RUNS).spacing300; status=$$?; \
	$(PYTHON) -m meas.spacing summary $(RUNS).spacing300/spec/spacing && exit $$status

# forty further mismatch samples of the spacing bench at tt (seeds 21 to 60), four times the
# spacing_mismatch_more row's ten (outside CI, about 50 CPU minutes)
spacing-more:
	$(SIGNOFF) sim $(CONFIG) spacing_more --corner tt --samples 40 -j 8 --out $(RUNS).spacing_more

# the supply tone on one rail at a time, and on none (outside CI, SUPPLY_CORNERS=ss by default)
SUPPLY_CORNERS ?= ss

supply-rails:
	$(SIGNOFF) sim benches/supply.toml supply_rx supply_bias supply_buf supply_rest supply_none \
		--corner $(SUPPLY_CORNERS) -j 2 --out build/signoff/supply_rails; status=$$?; \
	grep -H "dj_pp_ps" build/signoff/supply_rails/spec/supply_*/*/command.log; exit $$status

.PHONY: run-times

# minutes of each bench run of the last sign-off run
run-times:
	$(PYTHON) -m meas.run_times $(RUNS)

# receiver clk duty at 250 MHz and for 47 and 53 % references at one corner (outside CI)
.PHONY: rx-duty
rx-duty:
	$(SIGNOFF) sim benches/rx_duty.toml rx_duty --corner $(CORNER) --out build/signoff/rx_duty
