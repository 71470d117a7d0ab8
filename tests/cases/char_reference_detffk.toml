# ---------------------------------------------------------------
# char_reference_detffk.toml  lt_detffk_1 at a 5 ps internal step
# ---------------------------------------------------------------
# Figures of tally.char on char_reference_detffk.spice with every internal
# step at 5 ps, three grid points per kind of figure and corner.
# tests/test_char.py runs the cell's own steps of char.toml at these points
# against them.

[[delay]]
corner = "tt_1p20V_25C"
slew   = 0
load   = 1
[delay.figures]
delay_rising_rise          = 0.321367
slew_rising_rise           = 0.0436954
delay_rising_fall          = 0.291605
slew_rising_fall           = 0.0372377
delay_falling_rise         = 0.341224
slew_falling_rise          = 0.0436918
delay_falling_fall         = 0.258629
slew_falling_fall          = 0.0372447
inverse_delay_rising_rise  = 0.232765
inverse_slew_rising_rise   = 0.0571975
inverse_delay_rising_fall  = 0.259115
inverse_slew_rising_fall   = 0.0693767
inverse_delay_falling_rise = 0.199567
inverse_slew_falling_rise  = 0.0575096
inverse_delay_falling_fall = 0.27887
inverse_slew_falling_fall  = 0.0694427
output_rise_energy         = 0.0125886
output_fall_energy         = 0.0136722
inverse_rise_energy        = 0.013588
inverse_fall_energy        = 0.0124246

[[delay]]
corner = "tt_1p20V_25C"
slew   = 2
load   = 3
[delay.figures]
delay_rising_rise          = 0.552671
slew_rising_rise           = 0.308533
delay_rising_fall          = 0.504811
slew_rising_fall           = 0.236737
delay_falling_rise         = 0.58629
slew_falling_rise          = 0.308516
delay_falling_fall         = 0.461765
slew_falling_fall          = 0.236736
inverse_delay_rising_rise  = 0.486786
inverse_slew_rising_rise   = 0.308934
inverse_delay_rising_fall  = 0.473724
inverse_slew_rising_fall   = 0.240945
inverse_delay_falling_rise = 0.443661
inverse_slew_falling_rise  = 0.308992
inverse_delay_falling_fall = 0.507214
inverse_slew_falling_fall  = 0.240931
output_rise_energy         = 0.0128992
output_fall_energy         = 0.0140876
inverse_rise_energy        = 0.0140033
inverse_fall_energy        = 0.0127239

[[delay]]
corner = "tt_1p20V_25C"
slew   = 4
load   = 4
[delay.figures]
delay_rising_rise          = 0.810661
slew_rising_rise           = 0.607756
delay_rising_fall          = 0.757189
slew_rising_fall           = 0.463415
delay_falling_rise         = 0.867052
slew_falling_rise          = 0.607746
delay_falling_fall         = 0.697823
slew_falling_fall          = 0.463424
inverse_delay_rising_rise  = 0.779263
inverse_slew_rising_rise   = 0.607652
inverse_delay_rising_fall  = 0.691077
inverse_slew_rising_fall   = 0.465022
inverse_delay_falling_rise = 0.719507
inverse_slew_falling_rise  = 0.607758
inverse_delay_falling_fall = 0.747422
inverse_slew_falling_fall  = 0.464919
output_rise_energy         = 0.0133304
output_fall_energy         = 0.0147882
inverse_rise_energy        = 0.0146951
inverse_fall_energy        = 0.0131371

[[search]]
corner     = "tt_1p20V_25C"
kind       = "setup"
data_slew  = 0.0186
clock_slew = 0.0186
slowest_ns = 0.320635
settle_ns  = 0.35813
[search.values]
rise_rise = 0.0712031
rise_fall = 0.100781
fall_rise = 0.0909219
fall_fall = 0.0810625

[[search]]
corner     = "tt_1p20V_25C"
kind       = "hold"
data_slew  = 0.0186
clock_slew = 0.0186
slowest_ns = 0.320635
settle_ns  = 0.35813
[search.values]
rise_rise = 0.170924
rise_fall = 0.170924
fall_rise = 0.132406
fall_fall = 0.209442

[[search]]
corner     = "tt_1p20V_25C"
kind       = "setup"
data_slew  = 0.6408
clock_slew = 0.0186
slowest_ns = 0.320635
settle_ns  = 0.35813
[search.values]
rise_rise = 0.274125
rise_fall = 0.274125
fall_rise = 0.274125
fall_fall = 0.248063

[[search]]
corner     = "tt_1p20V_25C"
kind       = "hold"
data_slew  = 0.6408
clock_slew = 0.0186
slowest_ns = 0.320635
settle_ns  = 0.35813
[search.values]
rise_rise = 0.26601
rise_fall = 0.230547
fall_rise = 0.195085
fall_fall = 0.301472

[[search]]
corner     = "tt_1p20V_25C"
kind       = "setup"
data_slew  = 0.6408
clock_slew = 0.6408
slowest_ns = 0.451543
settle_ns  = 0.48954
[search.values]
rise_rise = 0.169875
rise_fall = 0.404438
fall_rise = 0.404438
fall_fall = 0.169875

[[search]]
corner     = "tt_1p20V_25C"
kind       = "hold"
data_slew  = 0.6408
clock_slew = 0.6408
slowest_ns = 0.451543
settle_ns  = 0.48954
[search.values]
rise_rise = 0.413639
rise_fall = 0.291911
fall_rise = 0.251335
fall_fall = 0.413639

[[delay]]
corner = "ss_1p08V_125C"
slew   = 0
load   = 1
[delay.figures]
delay_rising_rise          = 0.518814
slew_rising_rise           = 0.0683264
delay_rising_fall          = 0.469294
slew_rising_fall           = 0.0606498
delay_falling_rise         = 0.547805
slew_falling_rise          = 0.0683091
delay_falling_fall         = 0.422005
slew_falling_fall          = 0.0606343
inverse_delay_rising_rise  = 0.373559
inverse_slew_rising_rise   = 0.0917616
inverse_delay_rising_fall  = 0.417246
inverse_slew_rising_fall   = 0.11503
inverse_delay_falling_rise = 0.325748
inverse_slew_falling_rise  = 0.0926226
inverse_delay_falling_fall = 0.446061
inverse_slew_falling_fall  = 0.115215
output_rise_energy         = 0.00979203
output_fall_energy         = 0.0106952
inverse_rise_energy        = 0.0106489
inverse_fall_energy        = 0.00971658

[[delay]]
corner = "ss_1p08V_125C"
slew   = 2
load   = 3
[delay.figures]
delay_rising_rise          = 0.866709
slew_rising_rise           = 0.477774
delay_rising_fall          = 0.801389
slew_rising_fall           = 0.395649
delay_falling_rise         = 0.911999
slew_falling_rise          = 0.477762
delay_falling_fall         = 0.736593
slew_falling_fall          = 0.395651
inverse_delay_rising_rise  = 0.753166
inverse_slew_rising_rise   = 0.478399
inverse_delay_rising_fall  = 0.758527
inverse_slew_rising_fall   = 0.402832
inverse_delay_falling_rise = 0.688172
inverse_slew_falling_rise  = 0.47849
inverse_delay_falling_fall = 0.80358
inverse_slew_falling_fall  = 0.402794
output_rise_energy         = 0.010031
output_fall_energy         = 0.0109838
inverse_rise_energy        = 0.0109372
inverse_fall_energy        = 0.00996683

[[delay]]
corner = "ss_1p08V_125C"
slew   = 4
load   = 4
[delay.figures]
delay_rising_rise          = 1.27855
slew_rising_rise           = 0.940472
delay_rising_fall          = 1.2108
slew_rising_fall           = 0.774932
delay_falling_rise         = 1.34686
slew_falling_rise          = 0.940459
delay_falling_fall         = 1.12362
slew_falling_fall          = 0.774947
inverse_delay_rising_rise  = 1.20528
inverse_slew_rising_rise   = 0.940338
inverse_delay_rising_fall  = 1.12657
inverse_slew_rising_fall   = 0.77801
inverse_delay_falling_rise = 1.11726
inverse_slew_falling_rise  = 0.940391
inverse_delay_falling_fall = 1.19497
inverse_slew_falling_fall  = 0.777988
output_rise_energy         = 0.0101831
output_fall_energy         = 0.0112583
inverse_rise_energy        = 0.0112094
inverse_fall_energy        = 0.0101103

[[search]]
corner     = "ss_1p08V_125C"
kind       = "setup"
data_slew  = 0.0186
clock_slew = 0.0186
slowest_ns = 0.515532
settle_ns  = 0.574938
[search.values]
rise_rise = 0.1205
rise_fall = 0.150078
fall_rise = 0.140219
fall_fall = 0.130359

[[search]]
corner     = "ss_1p08V_125C"
kind       = "hold"
data_slew  = 0.0186
clock_slew = 0.0186
slowest_ns = 0.515532
settle_ns  = 0.574938
[search.values]
rise_rise = 0.26183
rise_fall = 0.288702
fall_rise = 0.208085
fall_fall = 0.315574

[[search]]
corner     = "ss_1p08V_125C"
kind       = "setup"
data_slew  = 0.6408
clock_slew = 0.0186
slowest_ns = 0.515532
settle_ns  = 0.574938
[search.values]
rise_rise = 0.378375
rise_fall = 0.378375
fall_rise = 0.404438
fall_fall = 0.352312

[[search]]
corner     = "ss_1p08V_125C"
kind       = "hold"
data_slew  = 0.6408
clock_slew = 0.0186
slowest_ns = 0.515532
settle_ns  = 0.574938
[search.values]
rise_rise = 0.364981
rise_fall = 0.321906
fall_rise = 0.27883
fall_fall = 0.408057

[[search]]
corner     = "ss_1p08V_125C"
kind       = "setup"
data_slew  = 0.6408
clock_slew = 0.6408
slowest_ns = 0.696789
settle_ns  = 0.756328
[search.values]
rise_rise = 0.274125
rise_fall = 0.560813
fall_rise = 0.53475
fall_fall = 0.248063

[[search]]
corner     = "ss_1p08V_125C"
kind       = "hold"
data_slew  = 0.6408
clock_slew = 0.6408
slowest_ns = 0.696789
settle_ns  = 0.756328
[search.values]
rise_rise = 0.557337
rise_fall = 0.40687
fall_rise = 0.356714
fall_fall = 0.607493
