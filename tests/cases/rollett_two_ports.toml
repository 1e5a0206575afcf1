# Two-port files for K and b
#
# Sweeps are start, stop and step in GHz. S lists S11, S21, S12 and S22 (real), held over the sweep
# except at the override points.
#
# attenuator: a 50 ohm series and a 50 ohm shunt resistor between 50 ohm ports. Its ABCD matrix
# is [[2, 50], [0.02, 1]], so S11 = 0.2, S21 = S12 = 0.4, S22 = -0.2, det S = -0.2,
# K = (1 - 0.04 - 0.04 + 0.04) / (2 * 0.16) = 3 and b = 1 + 0.04 - 0.04 - 0.04 = 0.96.
# amplifier: det S = 0.2 - 0.15 = 0.05, K = 0.5925 / 0.3 = 1.975, b = 1.0875.
#   At 5 GHz S12 = 0.2: det S = -0.4, K = 0.75 / 1.2 = 0.625, b = 0.93.
#   At 8 GHz: det S = 0.08 - 0.02 = 0.06, K = 0.3536 / 0.04 = 8.84, b = 0.3664.
#   At 11 GHz, outside 0.1 to 10 GHz and so ignored: K = 0.447, b = -1.8561.
# isolator: S12 = 0, so K is infinite. b = 1 + 0.04 - 0.09 - 0.0036 = 0.9464.

[[file]]
name = "attenuator.s2p"
sweep_ghz = [0.1, 10.0, 0.1]
series_ohm = 50.0
shunt_ohm = 50.0

[[file]]
name = "amplifier.s2p"
sweep_ghz = [0.1, 12.0, 0.1]
s = [0.5, 3.0, 0.05, 0.4]
override = [
    { ghz = 5.0, s = [0.5, 3.0, 0.2, 0.4] },
    { ghz = 8.0, s = [0.1, 2.0, 0.01, 0.8] },
    { ghz = 11.0, s = [0.9, 5.0, 0.5, 0.9] },
]

[[file]]
name = "isolator.s2p"
sweep_ghz = [0.1, 10.0, 0.1]
s = [0.2, 0.5, 0.0, 0.3]

[expected]
main = "attenuator.s2p"
attenuator_k = 3.0
attenuator_b = 0.96
k_min = 0.625
k_min_file = "amplifier.s2p"
k_min_ghz = 5.0
b_min = 0.3664
b_min_file = "amplifier.s2p"
b_min_ghz = 8.0
s21_min_db = -7.9588
s11_max_db = -13.9794
