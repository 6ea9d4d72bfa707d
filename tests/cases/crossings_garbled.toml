[[spec]]
name   = "gain"
figure = "sp.s21_db"
min    = 12 dB
