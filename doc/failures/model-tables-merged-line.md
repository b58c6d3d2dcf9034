# Model tables from the merged line

The logic bench reads the model tables in tests/cases/model. Tables copied from the model bench
runs on the merged line (z_model_tt, z_model_ss, z_model_ff) gave 6 failed checks: the band 7
re-read at code 20 at tt and ff (the loop never closed and started from code 26) and the
calibration-fails cases at ss. The same runs' cold starts at tt failed calibration at 465 and
470 MHz, where band 0 is flat above 1.0 V. The committed tables are still those of the pump's
model runs on the line before the coupled cell (r_model_tt, r_model_ss, r_model_ff), with which
the logic bench passes all 77 cases. Both are on signoff/pending (model_tables_refresh,
model_cold_start_cal_fail).
