"""Block `constant_gm_bias`: wide-swing cascode constant-gm (beta-multiplier) bias with start-up
(xschem/constant_gm_bias.sch, written by schematic.py from devices.py).

Spec rows: bias_current (ibias_dev_pct, bench bias_dc.sp.j2) and bias_startup (startup_us,
bench bias_startup.sp.j2). Hand analysis: beta multiplier with M2 = m*M1 and R_B in M2's source,
gm1 * R_B = 2(1 - 1/sqrt(m)) in strong inversion, I = 2/(K'(W/L)R^2) (1-1/sqrt(m))^2;
in weak inversion I = n*Ut*ln(m)/R. Both rise with temperature and fall with R.
"""
