# PI controller, two CABs: CAB(0,0) integrates the input (w0, the zero); CAB(0,1) sums CAB(0,0)
# (A input) and the input (B input, straight) with its own feedback (w1 >> w0, a fast unity-gain
# summer): H = w1 (s + w0) / (s (s + w1)): Kp = 1, Ki = w0, zero at fu0 = 200 kHz.
[array]
rows = 1
cols = 2
[[cab]]
at = [0, 0]
a = "in"
output = false
[[cab]]
at = [0, 1]
fu_hz = 2.0e6         # the fast summer (its pole is part of the ideal H)
a = [0, 0]
b = "in"
b_polarity = "straight"
feedback = true
output = true
[design]   # fills fu_hz of the CABs (ibtessa.config.design), excess phase pre-distorted
kind = "pi"
f_hz = 200e3
cabs = [[0, 0], [0, 1]]
compensate = true

[bench]
kind = "pi"
output = [0, 1]
f_feature_hz = 200e3
base_div = 4          # tones 0.5 .. 8 x fzero
settle_s = 3e-6
