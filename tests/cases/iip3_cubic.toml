# Cubic per state, intercept in closed form
#
# Each state drives two tones at 2.30 and 2.40 GHz, at -30 and -24 dBm per tone into 50 ohm,
# through the polynomials of stages in turn (coefficients from the constant term up).
# The IIP3 of y = a1 x + a3 x^3 has amplitude^2 = 4/3 |a1/a3|, so
# on (a1 = 4, a3 = 5) gives 10 log10(1.06667 V^2 / 100 ohm / 1 mW) = 10.2803 dBm and
# off (a1 = 4, a3 = -25) gives 10 log10(0.21333 V^2 / 100 ohm / 1 mW) = 3.2906 dBm.
# The floor run is one tone at 2.30 GHz through the on stages, with a spur added at 2.50 GHz.
# IM3 of the on state at -30 dBm is 3/4 * 5 * (0.01 V)^3 = 3.75 uV, 25.0 dB above the spur.

seed = 1

[on]
stages = [[0.0, 4.0, 0.0, 5.0]]

[off]
stages = [[0.0, 4.0, 0.0, -25.0]]

[floor]
spur_hz = 2.5e9
spur_v = 2.109e-7

[expected]
iip3_dbm = 10.2803
iip3_off_dbm = 3.2906
iip3_rise_db = 6.9897
slope_on = 3.0
slope_off = 3.0
slope_off_max = 3.0
im3_split_off_db = 0.0
gain_loss_db = 0.0
floor_margin_db = 25.0
tolerance_db = 0.1
slope_tolerance = 0.01
