# Integrator: CAB(0,0) integrates the array input, unity frequency 1 MHz (H = w/s).
[array]
rows = 1
cols = 1
[[cab]]
at = [0, 0]
fu_hz = 1.0e6
cap_code = 8
a = "in"
output = true
[bench]
kind = "integrator"
f_feature_hz = 1.0e6   # tones 0.25 .. 4 x fu
settle_s = 2e-6
