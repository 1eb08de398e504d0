[scalable_fit]
s_error_db = 1.0
k_error_pct = "ten"
mag_error_db = 1.0
