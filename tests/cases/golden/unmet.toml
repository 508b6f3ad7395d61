# The one list of figures not yet met (issue 11). Nothing else in the project is skipped: the spec
# checker marks a failure of a listed figure "UNMET (listed)" instead of FAIL, every other failure
# fails the run, and a listed figure that a run finds met fails the run too (remove its entry).
# CI prints this list last on every run (`python3 -m ibtessa unmet`); `make release` refuses while
# it holds a row.
#
# id        : entry id                         row      : spec/cab.toml row ("" = beyond the table)
# brief     : the brief's figure, verbatim     limit    : the limit in force
# measured  : worst measured value             condition: where it was measured
# date      : when measured                    to_meet  : what would meet it
# checks    : (optional) the figure as data, when it is not the row's own check: a quantity that a
#             block's benches measure, held to the brief's figure. Without checks the entry lists
#             the failing checks of its row.
# at        : (optional) the corners where the figure fails, when only some do; a run that does not
#             measure them does not judge the entry (a short grid cannot call it met).

[[unmet]]
id = "bias_current_brief"
row = "bias_current"
brief = "Bias current within +-20 % over corners, temperature and +-10 % supply"
limit = "-50..+90 % (revised at milestone 1 from hand analysis, spec/cab.toml); the brief's +-20 % is held here"
measured = "-30.2 % (hh/-40 C/1.62 V) .. +52.5 % (ll/125 C/1.98 V)"
condition = "short grid tt/27, ss/125, ff/-40 plus hh/-40 and ll/125, 1.62/1.8/1.98 V, deviation from tt/27 C/1.8 V"
date = "2026-12-16"
to_meet = "a reference whose current does not follow 1/(mu R^2): e.g. a PTAT/CTAT-compensated or trimmed reference; the constant-gm core holds gm = 1/R_B, which the CAB needs, but not its current"
checks = [ { quantity = "ibias_dev_pct", min = -20.0, max = 20.0 } ]

[[unmet]]
id = "cab_current"
row = "cab_current"
brief = "CAB current at most 300 uA"
limit = "<= 300 uA"
measured = "tiled CAB with transconductor rev 4, worst legal configuration: 307.0 uA (tt/27, 1.8 V), 316.5 (tt/27, 1.98 V), 376.4 / 390.3 uA (ss/125, 1.8 / 1.98 V); ff/-40 passes (257.9 / 265.6 uA)"
condition = "cab_tiled_dc bench (three transconductors with enables, op-amp, arrays, switches, four bias-tree branches; the constant-gm core apart), short grid"
date = "2026-12-16"
to_meet = "hot corners: every current follows the constant-gm bias (+22 % from 27 to 125 C); a bias whose current falls with temperature, or ~25 % less class-A current per transconductor at top KM"

[[unmet]]
id = "cab_area"
row = "cab_area"
brief = "area at most 200 x 200 um"
limit = "<= 200 x 200 um"
measured = "no measurement: no CAB layout yet; floorplan estimate 105,111 um2 (a 324 um square), of which the two capacitor arrays as laid out 44,152 um2 and 21 transmission gates 18,484 um2 (reports/cab_floorplan.md)"
condition = "bounding box of the CAB GDS"
date = "2026-12-16"
to_meet = "issue 14: the CAB laid out whole, capacitor arrays over the active circuits (MiM on metal 3, metal-2 shield under), switches sized to the 2 kOhm row"

[[unmet]]
id = "gm_dev_incremental"
row = "gm_deviation"
brief = "Gm deviation under 1 % over +-0.3 V differential input (incremental: max |dIout/dVid / Gm0 - 1|)"
limit = "< 1 % (the row holds the large-signal definition; the incremental one is held here, issue 13)"
measured = "transconductor rev 4: 7.19 % (ff/-40, KM 6, max trim), 2.62 % (ss/125), 2.00 % (tt/27); full grid up to 12.5 % (fs/-40)"
condition = "transconductor gm bench, every KM code, both trim ends, short grid"
date = "2026-12-16"
to_meet = "issue 13: less moderate-inversion expansion at the cold fast corner (deeper strong inversion of the quad, or a follower with less body effect)"
checks = [ { quantity = "gm_dev_incr_pct", max = 1.0 } ]

[[unmet]]
id = "integrator_excess_phase"
row = "integrator_fu"
brief = "Integrator unity frequency tunable from 0.2 to 5 MHz (an integrator: excess phase at most 10 deg at the 5 MHz end, issue 13)"
limit = "|phase at fu + 90 deg| <= 10 deg for the integrator set nearest 5 MHz"
measured = "op-amp rev 4 (second stage cut to its PM margin, loop fu 21.8-36.4 MHz): 44.2 deg lag (ff/-40, fu 4.05 MHz), 42.7 (tt/27, 3.77 MHz), 41.3 (ss/125, 3.50 MHz); rev 3 was 12.3-18.0 deg"
condition = "cab bench, KM=8, max trim, capacitor code 10, short grid"
date = "2026-12-16"
to_meet = "issue 13: an op-amp loop bandwidth well above 5 MHz in the integrator's feedback factor, less parasitic capacitance at the virtual ground"
checks = [ { quantity = "excess_phase_deg", min = -10.0, max = 10.0 } ]

[[unmet]]
id = "postlayout_table"
row = ""
brief = "One CAB laid out whole ... It must pass DRC and LVS and meet the table after RC extraction. The 1x1 size passes the full table after extraction at tt, ss and ff."
limit = "every row of spec/cab.toml on the extracted CAB at tt, ss, ff"
measured = "no measurement: no CAB layout yet (transmission gate and capacitor arrays are signed off as leaf cells)"
condition = "Magic RC extraction of the CAB"
date = "2026-12-16"
to_meet = "issue 14"

[[unmet]]
id = "array_signoff"
row = ""
brief = "Sizes 1x1, 1x2 and 2x2 are generated, DRC-clean and LVS-matched."
limit = "zero DRC errors (Magic and KLayout), LVS match with properties and pins, per size"
measured = "no measurement: the compiler writes SPICE, Verilog and datasheets but no GDS or LEF"
condition = "1x1, 1x2, 2x2"
date = "2026-12-16"
to_meet = "issue 15"

[[unmet]]
id = "pid_case"
row = ""
brief = "Configuration benches ... integrator, first-order low-pass, PI controller, and a two-CAB biquad band-pass (issue 13: and a PID controller as in the thesis, tests/cases/pid.toml)"
limit = "PID zero(s), Kp, Ki, Kd within 10 % of the ideal at tt, ss, ff"
measured = "no measurement: no PID case yet (the CAB architecture for it is in reports/cab.md)"
condition = "configuration bench through the transistor-level scan chain"
date = "2026-12-16"
to_meet = "tests/cases/pid.toml: the PI of tests/cases/pi.toml plus a derivative from two CABs summed in a third"

[[unmet]]
id = "rows_in_place"
row = ""
brief = "Specification per CAB (issue 13: the transconductor rows and integrator_fu measured with the transconductors inside the CAB subcircuit, outputs at the op-amp's actual virtual ground, biased by the bias tree)"
limit = "gm_range, gm_deviation, thd and integrator_fu measured on the tiled CAB"
measured = "no measurement in place: the transconductor rows use the transconductor's own benches (outputs held at 0.9 V, ibn from the constant-gm bias cell) and integrator_fu the one-transconductor integrator bench; only cab_current is measured on the tiled CAB"
condition = "the compiler's CAB cell with its bias-tree branches"
date = "2026-12-16"
to_meet = "benches on the compiled CAB cell: Gm by the integrator's AC response per KM, deviation and THD through the op-amp's virtual ground"

[[unmet]]
id = "bandpass_q"
row = ""
brief = "its AC response is compared against the ideal Gm/C transfer function (issue 18: every parameter within 10 %; band-pass Q 2)"
limit = "Q within 10 % of 2"
measured = "Q 1.51 (-24.5 %) at tt/27 (centre -1.3 %, within the brief's 10 %)"
condition = "tests/cases/bandpass.toml through the transistor-level scan chain, tt/27, no excess-phase pre-distortion"
date = "2026-12-16"
to_meet = "issue 18: the integrators' measured excess phase (lead) and loss fed into the design step, or an integrator with less of both"
checks = [ { quantity = "cfg_bandpass_q_err_pct", min = -10.0, max = 10.0 } ]

[[unmet]]
id = "bandpass_peak_gain"
row = ""
brief = "its AC response is compared against the ideal Gm/C transfer function (issue 18: every parameter within 10 %; band-pass peak gain 1)"
limit = "peak gain within 10 % of 1"
measured = "0.81 (-18.6 %) at tt/27"
condition = "tests/cases/bandpass.toml, tt/27"
date = "2026-12-16"
to_meet = "issue 18: as bandpass_q (the extra damping that lowers Q lowers the peak gain Gm_A0 / Gm_C0,eff)"
checks = [ { quantity = "cfg_bandpass_peak_gain_err_pct", min = -10.0, max = 10.0 } ]

[[unmet]]
id = "bias_tree_headroom"
row = "cab_headroom"
brief = "Wide-swing cascode constant-gm bias ... feeds VB1/VB2 to every CAB (issue 13: every saturated device keeps Vds - Vdsat >= 50 mV)"
limit = ">= 50 mV for the bias-tree branch cascodes"
measured = "-23.0 mV (ss/125), 16.1 mV (tt/27), 28.6 mV (ff/-40)"
condition = "cab_op bench, short grid, 1.8 V"
date = "2026-12-16"
to_meet = "a vbp2 (wide-swing cascode gate) with more margin for the branch's bottom device at the branch's 5.8 uA, or a longer bottom device"
checks = [ { quantity = "headroom_tree_mV", min = 50.0 } ]

[[unmet]]
id = "gm_deviation"
row = "gm_deviation"
brief = "Gm deviation under 1 % over +-0.3 V differential input"
limit = "< 1 % (large-signal Iout/Vid against its value at Vid -> 0)"
measured = "transconductor rev 4: 1.98 % (fs/-40, min trim), 1.47 % (fs/-40, max trim), 1.05 % (fs/27, min trim); tt, ss, ff, sf pass (0.16..0.82 %)"
condition = "full grid (5 corners x 3 temperatures), 1.8 V; the CI short grid (tt/27, ss/125, ff/-40) passes"
at = ["fs"]
date = "2026-12-16"
to_meet = "set the follower output level from the PMOS side (a loop holding the quad's common source a fixed drop below vdd), so the follower sinks stay saturated at fs without crushing the tail at sf"
