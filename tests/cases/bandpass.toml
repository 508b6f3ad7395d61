# Two-CAB biquad band-pass (two-integrator loop): CAB(0,0) takes the input (A), CAB(0,1) crossed
# (B, negative loop) and its own output (feedback = damping), w0; CAB(0,1) integrates CAB(0,0), w1.
# Output CAB(0,0): H = w0 s / (s^2 + w0 s + w0 w1): centre sqrt(f0 f1) = 1 MHz, Q = sqrt(f1/f0) = 2.
[array]
rows = 1
cols = 2
[[cab]]
at = [0, 0]
a = "in"
b = [0, 1]
b_polarity = "crossed"
feedback = true
output = true
[[cab]]
at = [0, 1]
a = [0, 0]
output = false
[design]   # fills fu_hz of the CABs (ibtessa.config.design), excess phase pre-distorted
kind = "bandpass"
f_hz = 1.0e6
q = 2.0
cabs = [[0, 0], [0, 1]]
compensate = true

[bench]
kind = "bandpass"
output = [0, 0]
f_feature_hz = 1.0e6
settle_s = 8e-6
