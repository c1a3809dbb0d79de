# Stand-in spread record for the datasheet tests, in the format of make spread.
samples_model = 1000
samples_transistor = 3
seed = 1

[tt]
model_gain_mean_vv = 9.995
model_gain_sigma_vv = 0.02
model_offset_mean_mv = 0.1
model_offset_sigma_mv = 0.3
transistor_gain_mean_vv = 9.995
transistor_gain_sigma_vv = 0.02
transistor_offset_mean_mv = 0.1
transistor_offset_sigma_mv = 0.3
agreement = "gain sigma agrees; offset sigma agrees"

[ss_cold]
model_gain_mean_vv = 9.99
model_gain_sigma_vv = 0.02
model_offset_mean_mv = 0.0
model_offset_sigma_mv = 0.31
transistor_gain_mean_vv = 9.99
transistor_gain_sigma_vv = 0.02
transistor_offset_mean_mv = 0.0
transistor_offset_sigma_mv = 0.31
agreement = "gain sigma agrees; offset sigma agrees"

[ss_hot]
model_gain_mean_vv = 10.01
model_gain_sigma_vv = 0.02
model_offset_mean_mv = 0.0
model_offset_sigma_mv = 0.29
transistor_gain_mean_vv = 10.01
transistor_gain_sigma_vv = 0.02
transistor_offset_mean_mv = 0.0
transistor_offset_sigma_mv = 0.29
agreement = "gain sigma agrees; offset sigma agrees"

[ff_cold]
model_gain_mean_vv = 10.02
model_gain_sigma_vv = 0.02
model_offset_mean_mv = 0.0
model_offset_sigma_mv = 0.32
transistor_gain_mean_vv = 10.02
transistor_gain_sigma_vv = 0.02
transistor_offset_mean_mv = 0.0
transistor_offset_sigma_mv = 0.32
agreement = "gain sigma agrees; offset sigma agrees"

[ff_hot]
model_gain_mean_vv = 9.98
model_gain_sigma_vv = 0.02
model_offset_mean_mv = 0.0
model_offset_sigma_mv = 0.28
transistor_gain_mean_vv = 9.98
transistor_gain_sigma_vv = 0.02
transistor_offset_mean_mv = 0.0
transistor_offset_sigma_mv = 0.28
agreement = "gain sigma agrees; offset sigma agrees"
