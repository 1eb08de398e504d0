[model_agreement]
s21_error_db = 0.5
