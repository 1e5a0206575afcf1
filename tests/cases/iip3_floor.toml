# IM3 too close to the floor
#
# Same states as the closed-form cubic case, with a floor spur 15.0 dB below the on state's
# IM3 at -30 dBm (3.75 uV / 0.6669 uV), which is less than the 20 dB required.

seed = 3

[on]
stages = [[0.0, 4.0, 0.0, 5.0]]

[off]
stages = [[0.0, 4.0, 0.0, -25.0]]

[floor]
spur_hz = 2.5e9
spur_v = 6.669e-7

[error]
contains = ["compensator on", "15.0 dB above the numerical floor"]
