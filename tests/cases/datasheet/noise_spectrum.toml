# Stand-in noise record for the datasheet tests, in the format of make noise-spectrum.

[tt]
freq_hz = [10.0, 100.0, 1000.0, 10000.0, 100000.0, 1000000.0, 10000000.0]
model_nv = [900.0, 290.0, 95.0, 35.0, 20.0, 19.0, 19.0]
transistor_freq_hz = [10.0, 1000.0, 100000.0]
transistor_nv = [880.0, 96.0, 20.0]
model_error_pct = [2.3, -1.0, 0.0]
agreement = "model within 10 % of the transistors at 3 of 3 points (worst +2 % at 10 Hz); model minus transistors: 10 Hz +2 %, 1000 Hz -1 %, 1e+05 Hz +0 %"

[ss_hot]
freq_hz = [10.0, 100.0, 1000.0, 10000.0, 100000.0, 1000000.0, 10000000.0]
model_nv = [1000.0, 320.0, 105.0, 40.0, 25.0, 24.0, 24.0]
transistor_freq_hz = [10.0, 1000.0, 100000.0]
transistor_nv = [990.0, 104.0, 25.0]
model_error_pct = [1.0, 1.0, 0.0]
agreement = "model within 10 % of the transistors at 3 of 3 points (worst +1 % at 10 Hz); model minus transistors: 10 Hz +1 %, 1000 Hz +1 %, 1e+05 Hz +0 %"
