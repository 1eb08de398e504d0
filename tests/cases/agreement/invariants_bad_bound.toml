[model_agreement]
s21_error_db = 0.5
s11_error_db = "two"
