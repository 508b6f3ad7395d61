# Two-CAB biquad band-pass (two-integrator loop): CAB(0,0) takes the input (GmA), CAB(0,1) crossed
# (GmB, negative loop) and its own output (GmC, damping); CAB(0,1) integrates CAB(0,0) (GmA).
# Output CAB(0,0): H = w_a0 s / (s^2 + w_c0 s + w_b0 w_a1): centre sqrt(w_b0 w_a1) = 1 MHz,
# Q = centre / w_c0 = 2, peak gain w_a0 / w_c0 = 1, each set independently.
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
[design]   # fills the CABs' unity frequencies (ibtessa.compiler.config.design); no excess-phase pre-distortion (compensate = false)
kind = "bandpass"
f_hz = 1.0e6
q = 2.0
gain = 1.0
cabs = [[0, 0], [0, 1]]
compensate = false

[bench]
kind = "bandpass"
output = [0, 0]
f_feature_hz = 1.0e6
settle_s = 8e-6
