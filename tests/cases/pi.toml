# PI controller, two CABs: CAB(0,0) integrates the input (fu_a0 = the zero); CAB(0,1) sums CAB(0,0)
# (A input) and the input (B input, straight) with its own feedback GmC (a fast summer, pole 10x the
# zero): H = (w_b1 s + w_a1 w_a0) / (s (s + w_c1)) with w_a1 = w_b1 = Kp w_c1: Kp = 2, zero 200 kHz,
# Ki = Kp x 2 pi x 200 kHz; Kp and Ki set independently (mirror ratio, CAB(0,0)'s frequency).
[array]
rows = 1
cols = 2
[[cab]]
at = [0, 0]
a = "in"
output = false
[[cab]]
at = [0, 1]
a = [0, 0]
b = "in"
b_polarity = "straight"
feedback = true
output = true
[design]   # fills the CABs' unity frequencies (ibtessa.compiler.config.design); no excess-phase pre-distortion
kind = "pi"
f_hz = 200e3
kp = 2.0
pole_ratio = 10.0
cabs = [[0, 0], [0, 1]]
compensate = false

[bench]
kind = "pi"
output = [0, 1]
f_feature_hz = 200e3
base_div = 4          # tones 0.5 .. 8 x fzero
settle_s = 3e-6
