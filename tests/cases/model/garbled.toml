corner = "tt"
temp_c = 27.0

[network
r1a = 5000.0
r2a = 50000.0
