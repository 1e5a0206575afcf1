# Worst-case picking of the model bench
#
# Each iip3 case gives the model's and the transistors' IIP3 in dBm with the compensator on and off.
# The error is model less transistors, and the worse state is the one with the larger error in size.

[[iip3]]
name = "on error larger"
predicted = { iip3_dbm = 5.0, iip3_off_dbm = -1.0 }
measured = { iip3_dbm = 3.5, iip3_off_dbm = -0.8 }
error_on_db = 1.5
error_off_db = -0.2
worst_db = 1.5

[[iip3]]
name = "off error larger"
predicted = { iip3_dbm = 4.1, iip3_off_dbm = -3.0 }
measured = { iip3_dbm = 3.8, iip3_off_dbm = -1.0 }
error_on_db = 0.3
error_off_db = -2.0
worst_db = 2.0

[[iip3]]
name = "both errors negative"
predicted = { iip3_dbm = 3.1, iip3_off_dbm = -1.9 }
measured = { iip3_dbm = 3.5, iip3_off_dbm = -1.0 }
error_on_db = -0.4
error_off_db = -0.9
worst_db = 0.9

# Model IIP3 in dBm over the supply (V) and temperature (C) grid, as [vdd, temp, iip3]. The least
# value is not at a corner of the list, so neither the first nor the last entry wins by position.
[grid]
points = [
    [1.08, -40, 2.9], [1.08, 27, 1.7], [1.08, 105, 0.4],
    [1.2, -40, 3.6], [1.2, 27, 2.8], [1.2, 105, -0.6],
    [1.32, -40, 4.2], [1.32, 27, 3.3], [1.32, 105, 1.1],
]
least_dbm = -0.6
least_vdd = 1.2
least_temp = 105
