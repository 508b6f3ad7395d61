# First-order low-pass (lossy integrator): CAB(0,0) GmA from the input, GmC from its own output
# (sw_fb, crossed): H = wa/(s + wc): pole fu_c = 500 kHz, DC gain fu_a / fu_c = 2 (independent:
# the pole is GmC/C, the gain is the mirror ratio KM_A / KM_C).
[array]
rows = 1
cols = 1
[[cab]]
at = [0, 0]
a = "in"
feedback = true
output = true
[design]   # fills the CAB's unity frequencies (ibtessa.compiler.config.design); no excess-phase pre-distortion (compensate = false)
kind = "lowpass"
f_hz = 500e3
gain = 2.0
compensate = false

[bench]
kind = "lowpass"
f_feature_hz = 500e3
settle_s = 3e-6
