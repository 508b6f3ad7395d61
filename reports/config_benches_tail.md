### Cases and method

| case | file | array | routing | ideal H(s) | criterion |
|---|---|---|---|---|---|
| integrator | tests/cases/integrator.toml | 1x1 | CAB(0,0): A ← in | w/s, fu = 1 MHz | fu |
| first-order low-pass | tests/cases/lowpass.toml | 1x1 | CAB(0,0): A ← in, sw_fb | w/(s+w), pole 500 kHz | pole |
| PI controller | tests/cases/pi.toml | 1x2 | CAB(0,0): A ← in (integrator w0); CAB(0,1): A ← CAB(0,0), B ← in straight, sw_fb (unity summer, w1 = 2π·2 MHz) | w1(s+w0)/(s(s+w1)): Kp = 1, Ki = w0, zero 200 kHz | zero |
| biquad band-pass | tests/cases/bandpass.toml | 1x2 | CAB(0,0): A ← in, B ← CAB(0,1) crossed, sw_fb; CAB(0,1): A ← CAB(0,0) | w0·s/(s²+w0·s+w0·w1), centre 1 MHz, Q = 2 | centre (Q reported) |

* **Configuration through the scan chain.** The bench (`benches/config_tran.sp.j2`) instantiates the merged transistor-level deck from `compile --junctions` (fet junction geometry, as `ibtessa.netlist.add_junctions` does). The bitstream is shifted in at `din` on an ideal PWL clock with a 20 ns period; no switch gate is forced. There are two loads:
  1. the configuration with `rst` = 1 in every used CAB, so the op-amps settle in unity feedback;
  2. the same configuration with `rst` = 0.

  The chain has no update latch, so every switch, KM and cap bit toggles while bits pass through. Without the reset load the CABs came out of the shift with their op-amps at the rails and the virtual grounds outside the input common-mode range (seen while debugging, before the op-amp polarity fix). The 1x1 configuration takes 19 bits (2 × 0.38 µs); the 1x2 takes 42 bits.
* **Response.** Nine differential tones, 5 mV peak per side (10 mV differential), at k·f_base with k = 2, 3, 4, 6, 8, 11, 16, 23, 32 and random phases, run from t = 0. f_base is feature/8, or feature/4 for PI, so the tones span 0.25–4× the feature (0.5–8× for PI).
  * After configuration and a settling time (2, 3, 3 and 8 µs), exactly one period of f_base is analysed.
  * Per tone, the input and output phasors come from a linear least-squares fit of [1, t, cos, sin per tone]. With an integer number of cycles this equals the coherent DFT. The DC and ramp terms absorb the slow drift of an open-loop integrator.
  * H = out/in per tone. scipy `least_squares` fits the case's model, times one extra real pole `fx` (the CAB's excess phase), to log|H| and phase.
  * The table shows the fitted pole / zero / centre against the requested ideal value. The tones and the fitted models are in `ibtessa/config_benches.py`.
* **Calibration and design** are described in section 4. The calibration is per corner (tt 27 C, ss 125 C, ff -40 C): the configuration compiler is told the corner, as a master-slave tuning loop (brief item 6, next release) would measure it on chip. The excess-phase constant fx = 5.9 MHz is the single tt value from the integrator bench and is used unchanged at ss and ff.

### What the numbers show

* All 12 runs land within 10 % (4 cases × tt/27, ss/125, ff/-40). This is the final run, after the transconductor cell was updated by its helper at ~03:09; the calibration was redone on the new netlist:
  * integrator fu: +0.7 to +0.8 %;
  * low-pass pole: -0.2 to +0.6 %, DC gain 1.000;
  * PI zero: -2.4 to -3.7 %, Kp 0.985–0.996;
  * band-pass centre: +2.4 to +2.7 %, Q 1.85–1.98 against 2.
* The same benches on the previous transconductor netlist also passed all 12: integrator +1.1 to +1.3 %, low-pass +1.4 to +2.0 %, PI zero -5.4 to -6.8 %, band-pass centre +2.2 to +2.8 % with Q 2.13–2.50.
* **Not met / worth knowing:**
  * The band-pass peak gain differs from 1: it is in the table. The peak gain cannot be set independently, because the three transconductors of a CAB share one KM code and one trim (input Gm = damping Gm).
  * Q is corrected only by the one-pole excess-phase model (fx = 5.9 MHz, fixed).
  * The PI zero sits a few % low at every corner, cause not isolated.
* **Uncompensated comparison:**
  * Earlier runs with the coarse calibration grid (0.15 V steps, linear interpolation) put the PI zero at -11 to -19 % (FAIL) and the low-pass pole at -11 % at ff.
  * The first tt run without excess-phase pre-distortion (code 8) gave the low-pass pole at +7.5 % and the band-pass Q at 8.2 instead of 2.
  * The excess phase (fx ≈ 4.7–5.9 MHz, fitted) is therefore the main accuracy limit above ~500 kHz. The fu_max of 5 MHz that the brief asks for is at the edge of what this CAB can use in a feedback structure.
* **Supply current** (I(vdd), averaged over the analysis window; whole array including bias, scan chain and the unused GmB/GmC): 1x1 ≈ 284–443 µA, 1x2 ≈ 611–990 µA (final run; ff −40 C lowest, ss 125 C highest). Each CAB's three transconductors draw their bias even when unused; no power-down bit exists.

### Tests

* `tests/test_compile.py` (~10 s):
  * compiles 1x1, 1x2 (3 cap bits), 2x2 (5 cap bits), 1x1 with 2 and 4 mirror bits;
  * checks that every include exists, every instance refers to a defined subckt, kit device or kit standard cell, and no ideal element is present;
  * checks that the scan length equals the bit-map length and that `make` reproduces the merged deck;
  * checks that the generated 3-bit transconductor equals the xschem netlist;
  * checks that bad sizes (rows/cols 0, 5, 7; cap bits 2, 6; mirror bits 1, 5) return 2 with a clear message and leave no directory behind;
  * checks that a failure half-way leaves the previous output intact;
  * runs the Verilog model in Icarus (`iverilog -g2012`) against the bit map parsed from the SPICE top netlist: 3 random configurations each for 1x1 and for 2x2 with 3 cap bits and 4 mirror bits; every bit of every named register is compared.
* `tests/test_config_benches.py`:
  * TOML parsing and errors;
  * the short form: integrator and low-pass at tt, about 2.5 min on 2 cores, plus the tt calibration (~2 min) when build/config_cal is empty;
  * `test_all_cases_all_corners`, marked `slow`, runs only with `pytest -m slow` or `make -f config.mk config-benches`.
* `make -f config.mk config-report` re-runs everything and rewrites this report.

### Missing / for the lead

* `ibtessa/cli.py` hook (two lines at the top of `main`, before `argparse`):
  `argv = sys.argv[1:] if argv is None else argv`
  `if argv[:1] == ["compile"]: from ibtessa.compile import main as compile_main; return compile_main(argv[1:])`
  Until then, use `python -m ibtessa.compile ...`.
* Register the pytest marker `slow` (pytest.ini / conftest: `markers = slow: full-corner benches`); today it only warns.
* `benches/integrator_ac.sp.j2`: the op-amp inputs are swapped (positive feedback, see section 1). The calibration used that bench as it is. Its |H| is right, and the integrator case confirms the calibration to 1 %.
* No GDS/LEF/area (layout half of the compiler); no update/shadow latch in the scan chain (a reset load is needed); no per-transconductor KM (Q and gain of the band-pass cannot be set independently); the 2- and 4-mirror-bit variants are netlisted and tested structurally but not simulated or calibrated.
