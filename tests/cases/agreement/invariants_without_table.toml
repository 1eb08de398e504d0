# Invariants without the model-agreement table
[scalable_fit]
s_error_db = 1.0
