# Ring-down cases for the stability bench
#
# Each waveform is a kick at 1 ns, then a ringing at 2.35 GHz whose envelope follows
# amplitude * exp(-(t - 1.02 ns) / tau), on a 12 ns record around a 1.1 V level.

seed = 5
level_v = 1.1
stop_ns = 12.0

# Decaying at the off state's rate and at 1.3 times it
[[decaying]]
name = "off"
amplitude_v = 0.05
tau_ps = 250.0

[[decaying]]
name = "on"
amplitude_v = 0.05
tau_ps = 325.0

# A loop that oscillates: the envelope grows with a 0.5 ns time constant
[growing]
amplitude_v = 0.001
tau_ps = -500.0
contains = "grows"

# A loop that rings for ever at constant amplitude
[sustained]
amplitude_v = 0.01
contains = "never falls"

# A ringing too slow to die away within the record
[slow]
amplitude_v = 0.05
tau_ps = 3000.0
contains = "end of the record"

# The enable edge at 1 ns, then OUT settles with a 2 ns time constant from a 20 mV step
[enable]
step_v = 0.02
tau_ns = 2.0
tolerance_v = 1e-3
