# First-order low-pass (lossy integrator): CAB(0,0) GmA from the input, GmC from its own output
# (sw_fb, crossed): H = w/(s + w), pole 500 kHz, DC gain 1.
[array]
rows = 1
cols = 1
[[cab]]
at = [0, 0]
a = "in"
feedback = true
output = true
[design]   # fills fu_hz of the CABs (ibtessa.config.design), excess phase pre-distorted
kind = "lowpass"
f_hz = 500e3
compensate = true

[bench]
kind = "lowpass"
f_feature_hz = 500e3
settle_s = 3e-6
