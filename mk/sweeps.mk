# RUNS OUTSIDE CI
# Each target records its figures in doc/, failures too.
CROSSINGS := ss_cold_hv,ss_hot_hv,ff_cold_lv,ff_hot_lv,ss_low_rc,ff_high_rc
CROSSED_BENCHES := tha bias latch lshift clockgen psr thresholds
CROSSED := $(SIGNOFF) sim signoff/crossed/murflash-crossed.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 2
SUPPLIES := $(SIGNOFF) sim signoff/murflash.toml powerdown wakeup --corner ff_hot,ss_cold
MISMATCH := $(SIGNOFF) sim signoff/murflash.toml thresholds --corner ss_cold --samples 100
RAMP400 := $(SIGNOFF) sim signoff/stretch/murflash-400.toml ramp400 --corner ss_cold,ss_hot
RECORD := $(PYTHON) scripts/record_runs.py

.PHONY: crossed supplies mismatch ramp400

crossed: all extracted
	-$(CROSSED) -j 4 --out build/crossed > build/crossed.log 2>&1
	$(RECORD) "Crossed corners" "$(CROSSED)" \
		build/crossed.log cm_err_max_mv hd3_dbc step_error_lsb device_v_max iref_ua release_start_ns reset_release_ns errors sampling_order_ps \
		hold_close_ps hold_release_ps apart_ps psr_db dnl_max_lsb inl_max_lsb gain_mid > doc/crossed_corners.md

# VDDA and VDDD at opposite ends of their range
supplies: all extracted
	-$(SUPPLIES) --at vdd=1.62 --at vddd=1.98 -j 4 --out build/supplies_low_high > build/supplies_low_high.log 2>&1
	-$(SUPPLIES) --at vdd=1.98 --at vddd=1.62 -j 4 --out build/supplies_high_low > build/supplies_high_low.log 2>&1
	cat build/supplies_low_high.log build/supplies_high_low.log > build/supplies.log
	$(RECORD) "Supplies apart" "$(SUPPLIES) --at vdd=1.62 --at vddd=1.98 (and vdd=1.98 --at vddd=1.62)" \
		build/supplies.log idd_ua vdda_ua vddd_ua wake_ns final_code powerdown_code stray_codes > doc/supplies_apart.md

mismatch: all extracted
	-$(MISMATCH) -j 3 --out build/mismatch > build/mismatch.log 2>&1
	$(RECORD) "Threshold mismatch over 100 seeds" "$(MISMATCH)" build/mismatch/spec/values.csv --mismatch > doc/mismatch.md

# 400 MS/s mode on the extracted array, with the encoder's slack at 2.5 ns.
# One corner at a time, as each ramp runs its two halves side by side.
ramp400: all extracted slack-report
	-$(RAMP400) -j 1 --out build/ramp400 > build/ramp400.log 2>&1
	$(PYTHON) scripts/ramp400_record.py "$(RAMP400)" build/ramp400.log > build/ramp400.md
	mv build/ramp400.md doc/ramp400.md
