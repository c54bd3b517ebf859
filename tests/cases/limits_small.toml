kind = "models"

[[spec]]
name = "dnl"
figure = "dnl.dnl_max_lsb"
max = 0.25
samples = 2

[[spec]]
name = "bandwidth"
figure = "bw.f3db_ghz"
min = 4
