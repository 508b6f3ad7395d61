# Op-amp block (`opamp`): two-stage fully differential Miller op-amp with double-pair CMFB

Files: `xschem/opamp.sch`, `xschem/opamp.sym` (made by `xschem/gen_opamp.py` from the device table in
`ibtessa/cells/opamp.py`), `benches/opamp_loopgain.sp.j2`, `benches/opamp_cmfb_loopgain.sp.j2`,
`benches/opamp_cmrr.sp.j2`, `benches/opamp_tran.sp.j2`, `ibtessa/cells/opamp.py` (`measure()`,
`characterize()`, `hand_analysis()`, `cmprobe_netlist()`), `tests/test_opamp.py`.

Pins: `vdd vss inp inn vcm ibn outp outn`. The bias is 10 uA into `ibn`, which feeds the diode MB0.
`vcm` is the output CM reference (0.9 V) and is a gate-only input. Kit devices only: nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po_0p35. 30 devices in all.

## Revision 5 (2026-12-16, session 4): bandwidth for the integrator, half the bias (issue 13)

| device | rev 4 | rev 5 | why |
|---|---|---|---|
| CC1/CC2 (Miller MiM) | 19 x 19 um (0.73 pF) | 13 x 19 um (~0.50 pF) | more gain-bandwidth in the integrator: open-loop gain at 5 MHz 15.4 -> 17.6 dB (tt) |
| RZ1/RZ2 (res_high_po_0p35) | L 14.5 um (~15.5 kOhm) | L 16 um (~17 kOhm) | the LHP zero follows the smaller Cc; L 18-22 um gave 1-2 deg more phase margin but the layout generator's resistor drop then breaks met3/met4 spacing (DRC), so 16 (DRC clean) |
| MB0 (ibn diode) | 9.2/2 nf 4 (~5.8 uA) | 4.6/2 nf 2 (~2.9 uA) | the bias-tree branch halved (same 2.3 um fingers, so every mirrored current is unchanged); the benches feed 2.9 uA into ibn |

Measured (short grid tt/27, ss/125, ff/-40, 2 pF per output, loop-gain probe), rev 4 -> rev 5:
DC gain 56.15 / 55.63 / 55.90 dB (unchanged; >= 50); PM 74.7 / 72.1 / 76.4 -> 67.7 / 65.4 / 69.5 deg
(>= 60) with the loop crossover 28.6 / 21.8 / 36.3 -> 32.9 / 25.9 / 40.3 MHz; CMRR worst 69.3 dB
(>= 60); CMFB PM 97.1 (worst, rev 4) -> 92.1 / 91.6 / 93.0 deg (>= 60); output CM error 20.9..24.9 mV (+-50). In the CAB's
integrator (ideal Gm, ideal 3.1 pF, fu ~4.3-5.5 MHz) the op-amp's own excess phase falls from 9.4 /
9.5 / 9.6 to 7.7 / 6.9 / 9.1 deg. Supply current: every mirrored current unchanged, 2.9 uA less in the ibn branch.

Full form, rev 5 (`python3 -m ibtessa spec --block opamp`, 5 corners x 3 temperatures, CMRR worst of 20
MC runs; 75 passed, 0 failed): DC gain 54.52 (ff/125) .. 57.08 dB (>= 50); PM 65.41 (ss/125) .. 69.53 deg
(ff/-40) (>= 60); CMRR >= 68.72 dB (fs/-40) (>= 60); CMFB PM >= 91.15 deg (fs/125) (>= 60); output CM
error 12.9 .. 35.0 mV (sf/-40) (+-50).

The op-amp's excess phase in the integrator is set by |A(5 MHz)| (the lag is ~1/|beta A|): doubling
it would need twice gm1/Cc, and the 2 pF phase-margin row then needs twice the second-stage current
(measured, tt, op-amp part: second stage 30/0.5 with Cc 14 x 19, +25 uA: 7.3 deg; tail +30 %, +10.8 uA: -1.1 deg;
Cc 12 x 19: PM 64-66 deg at ff/-40 for -0.3 deg). Not spent: the CAB current has no room (reports/cab.md).

## Topology

| stage | devices | size W/L (um), fingers | bias |
|---|---|---|---|
| bias mirror | MB0 (diode on ibn) | 16/2, nf 8 | 10 uA |
| input tail | MT | 32/2, nf 16 | 20 uA |
| input pair (NMOS; the input CM is 0.9 V, and a PMOS pair has no headroom there: 0.9 V + abs(Vgs) ~ 2 V at -40 C) | M1/M2 | 20/0.5, nf 4 | 10 uA each |
| 1st-stage load: diode plus cross-coupled PMOS | M3d/M4d, M3c/M4c | 6/0.5 (nf 4), 4.5/0.5 (nf 3) | |
| start-up sinks on the 1st-stage outputs | MS1/MS2 | 1/2 | ~0.6 uA |
| 2nd stage, PMOS common source | M5/M6 | 30/0.5, nf 20 | 28.6 uA each |
| 2nd-stage NMOS loads, driven by the CMFB | M7/M8 | 12/1, nf 6 (6 x M18) | |
| Miller compensation | CC1/CC2 MiM 19x19 um (0.733 pF, measured) in series with RZ1/RZ2 res_high_po_0p35, L=14.5 (~15.5 kOhm) | | |
| CMFB double differential pair (as in the seed thesis, Fig. 3.21) | M9/M12 sense outp/outn, M10/M11 see vcm | 4/0.5 | tails MTA/MTB 8/2, 5 uA each |
| CMFB PMOS diodes and mirror | M15 (sense side), M16, M17 | 2/0.5 | |
| CMFB output diode: vcmfb drives M7/M8 | M18 | 2/1 | 5 uA |

Notes on the choices:
* **CMFB on the output stage, as in the seed.** The seed puts the CMFB on the second-stage loads (M7/M8).
  The first-stage CM is then fixed locally by the diode part of the load, so M5/M6 carry a ratioed
  current: W5/(W3d+W3c) x 10 uA = 28.6 uA. The CMFB senses with the double pair and is steered into the
  NMOS diode M18 (M17 mirrors M15), which drives M7/M8. Polarity: when the output CM rises, I(M9+M12)
  rises, vcmfb rises, M7/M8 sink more, and the output CM falls.
* **First-stage gain with a diode-only load would be too low** (gm1/gm3, as in the seed, which gets
  40 dB in total). The cross-coupled PMOS pair (Wc/Wd = 0.75) cancels 75 % of the diode conductance,
  which raises A1 by about 4x while the diodes still set the CM. The ratio stays well below 1, so the
  stage does not latch under mismatch (20-run MC at every corner: Adm 53.1-59.5 dB).
* **Start-up.** Unity differential feedback without MS1/MS2 has a second DC solution with everything
  off. In it, outputs = inputs = 0 V, the pair is off, M5/M6 are off and vcmfb = 0. ngspice found that
  state at tt/27 in the first version (gain -15 dB). MS1/MS2 keep about 0.6 uA flowing in the loads and
  M5/M6 (about 1.7 uA). That pulls the outputs up until the pair and the CMFB take over. All benches
  now run **without `.nodeset`** and find the right state at every corner. In the CAB the inputs are
  held at 0.9 V by the transconductor anyway.
* **Tail at L = 2 um.** With L = 1 um, the worst MC CMRR was 60.2 dB at fs/-40 C. The tail sat at
  0.146 V there, near triode. L = 2 um with twice the width (and a wider input pair, which gives a
  lower Vgs and more tail headroom) raised the worst case to 67.4 dB.
* **Nulling resistor res_high_po.** Rz (~15.5 kOhm) is well above 1/gm5 (2.7 kOhm). The LHP zero then
  sits near p2 and cancels it. Rz was swept over L = 10/12/13/14.5/16/20/25 um: 20-25 um over-boosts
  and fu runs into p3 (PM 54 deg at ff/-40). 12-16 um gives 69-76 deg. 14.5 um was chosen for a
  higher fu.

## Hand analysis (tt, 27 C; gm and gds from the ngspice op point; `opamp.hand_analysis()`)

gm1 = 201.6 uS (9.54 uA, weak/moderate inversion), gds1 = 1.83 uS; gm3d = 74.7 uS, gm3c = 56.0 uS,
gds3d+gds3c = 0.90 uS; gm5 = 369.8 uS, gds5 = 2.69 uS, gds7 = 2.48 uS (28.6 uA); Cc = 0.733 pF,
Rz = 15.5 kOhm, C1 ~ 60 fF (estimated), CL = 2 pF + wiring ~ 2.3 pF:

| quantity | equation | hand | simulated |
|---|---|---|---|
| A1 | gm1/(gm3d - gm3c + gds1 + gds3) | 19.5 dB (9.4) | |
| A2 | gm5/(gds5 + gds7) | 37.1 dB (71.5) | |
| A0 | A1·A2 | 56.6 dB | 56.56 dB (loop-gain probe, 1 Hz) |
| GBW | gm1/(2π Cc) | 43.8 MHz | loop crossover 49.2 MHz (raised by the LHP zero) |
| LHP zero | 1/(2π Cc (Rz - 1/gm5)) | 17 MHz | |
| p2 | gm5 Cc/(2π(C1 CL + Cc(C1+CL))) | 23 MHz (cancelled by the zero) | |
| p3 | 1/(2π Rz C1) | ~170 MHz | PM 74 deg |
| CMFB loop | gm9·(W7/W18)/(gds5+gds7) | 35 dB | 51 dB. The probe also sees the CM path through the closed differential loop: the output CM moves the input CM, then the tail, then the 1st-stage CM. That raises the CM output resistance; the measured value swings from 41 to 82 dB over corners. |

CMRR (from the seed, eq. 3.25): CMRR = (G_DM/G_CM)(1 + g_m7 A_CMFB Z_o). With mismatch, the CM-to-DM
term comes from the tail output conductance (input CM moves the tail current by gds_T·v_ic) times the
pair/load mismatch. The first version was limited by exactly this: gds_T rose as the tail neared triode
at fs/-40. Hence the L = 2 um tail and more tail headroom.

Current: 20 (tail) + 2·28.6 (2nd stage) + 10 (CMFB tails) + 4.7 (M17/M18) + 1.2 (start-up) + 10 (ibn
diode, drawn from the external source) ≈ 103 uA. Measured I(vdd) is 96-107 uA at the bench, which
includes the 10 uA of the ibn source (the brief asks for about 100 uA).

## Benches and methods

* `opamp_loopgain.sp.j2` gives **dc_gain_dB** and **pm_deg**. The circuit is a unity-gain differential
  loop (outp→inn, outn→inp) with 2 pF per output, 10 uA into ibn and vcm = 0.9 V. A **Middlebrook
  double-injection probe** sits in both feedback wires with differential-mode injection: voltage run
  (Vz = ±1) and current run (Iz = ±1). Tv = -vy/vx, Ti = iy/ix, T = (Tv·Ti - 1)/(Tv + Ti + 2). This is
  exact, and the loading of the break is included.
  * pm_deg = 180° + phase(T) at |T| = 1.
  * dc_gain_dB = |T| at 1 Hz. Since β = 1 with gate-only inputs, this is the open-loop differential DC
    gain. It is DC-correct because the loop stays closed for the bias.
  * The bench also reports gain margin (|T| at -180°) and the peak |T| above 3·fu.
* `opamp_cmfb_loopgain.sp.j2` gives **cmfb_pm_deg**. It uses the same closed-loop circuit.
  `cmprobe_netlist()` derives `build/netlist/opamp_cmprobe.spice` from the cell netlist by renaming
  only the gate net of XM7/XM8 to `vcmfbx` and bringing vcmfb and vcmfbx out as pins (the test checks
  that only those three lines differ). A single-ended Middlebrook probe between vcmfb (M17/M18, the
  driving side) and vcmfbx (the load gates) measures the CMFB loop gain.
* `opamp_cmrr.sp.j2` gives **cmrr_dB**. Mismatch comes from **fixed-seed Monte Carlo at the `<corner>_mm`
  corner** (the kit's mismatch on every device, not only the input pair). Seeds are 4242, 4243, ... The
  short form uses 10 runs and the full form 20. setseed+reset is done per run.
  * DC bias: 1 GOhm from each output to the opposite input.
  * AC drive: through 1 GF from the sources, at 10 Hz, where the feedback carries no AC.
  * CMRR = |Adm| / |Acm→dm|: differential output per unit input CM.
  * The reported value is the worst run per (corner, temp).
  * A first version used 1 GH inductors for the DC feedback. The MC op points then failed to converge
    (the transient-op fallback gave nonsense), so the bench was changed to resistors.
* `opamp_tran.sp.j2` (report only) measures slew rate and output swing.
  * Slew: a gain -1 capacitive amplifier (Cs = Cf = 2.5 pF, 10 MOhm across Cf, 2 pF load) with a
    1.2 V differential step. Slope taken from 30 % to 70 % of each step.
  * Swing: a gain -1 resistive amplifier (100k/100k). The range where the incremental gain stays within
    10 % of its mid value.

## Results, full form (5 corners x 3 temperatures, 1.8 V, 2 pF per output) — all rows PASS

Brief: "Op-amp DC gain at least 50 dB; phase margin at least 60° with 2 pF load, measured by loop-gain
probe; CMRR at least 60 dB. CMFB phase margin at least 60°." These are the limits in force (cab.toml).

| corner | T (C) | dc_gain_dB (>= 50) | pm_deg (>= 60) | loop fu (MHz) | cmrr_dB (>= 60, worst of 20 MC) | cmfb_pm_deg (>= 60) | CMFB loop DC gain (dB) | Vocm - 0.9 V (mV) | I(vdd) (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 57.02 | 69.94 | 60.9 | 69.30 | 100.37 | 82.11 | -1.22 | 99.04 |
| tt | 27 | 56.56 | 74.06 | 49.2 | 70.03 | 101.25 | 50.93 | -1.20 | 101.66 |
| tt | 125 | 55.41 | 78.26 | 37.5 | 69.06 | 102.77 | 44.79 | -1.09 | 104.49 |
| ss | -40 | 57.61 | 71.05 | 58.3 | 68.36 | 99.91 | 47.45 | -2.46 | 98.71 |
| ss | 27 | 57.13 | 74.79 | 47.0 | 69.55 | 100.89 | 69.04 | -2.48 | 101.25 |
| ss | 125 | 55.95 | 78.44 | 35.8 | 68.80 | 102.42 | 50.55 | -2.48 | 103.98 |
| ff | -40 | 56.37 | 68.78 | 63.4 | 69.99 | 100.78 | 49.62 | 0.06 | 99.36 |
| ff | 27 | 55.93 | 73.20 | 51.5 | 70.38 | 101.58 | 44.99 | 0.11 | 102.08 |
| ff | 125 | 54.81 | 77.88 | 39.4 | 69.25 | 103.12 | 41.58 | 0.33 | 105.03 |
| sf | -40 | 56.70 | 69.89 | 62.4 | 70.37 | 102.25 | 48.77 | 5.05 | 101.91 |
| sf | 27 | 56.28 | 74.11 | 50.3 | 70.70 | 102.63 | 44.99 | 4.89 | 104.14 |
| sf | 125 | 55.18 | 78.39 | 38.3 | 69.51 | 103.70 | 41.81 | 5.20 | 106.64 |
| fs | -40 | 57.32 | 70.10 | 59.2 | 67.36 | 98.26 | 43.46 | -7.18 | 96.13 |
| fs | 27 | 56.82 | 74.06 | 48.0 | 68.95 | 99.76 | 56.11 | -7.06 | 99.18 |
| fs | 125 | 55.63 | 78.14 | 36.8 | 68.42 | 101.79 | 52.37 | -7.19 | 102.37 |

Worst cases:

| row | worst case | limit | margin |
|---|---|---|---|
| dc_gain_dB | 54.81 dB (ff/125) | ≥ 50 | +4.8 dB |
| pm_deg | 68.78° (ff/-40, fu 63.4 MHz) | ≥ 60 | +8.8° |
| cmrr_dB | 67.36 dB (fs/-40, worst of 20 MC runs) | ≥ 60 | +7.4 dB |
| cmfb_pm_deg | 98.3° (fs/-40) | ≥ 60 | +38° |

All 15 conditions:
* Differential loop: gain margin 22.9-26.0 dB (-180° at about 300-340 MHz); peak |T| above 3·fu
  ≤ -11.6 dB.
* CMFB loop: gain margin 24.6-26.9 dB; peak above 3·fu ≤ -7.0 dB.
* The open-loop Adm in the CMRR MC runs stays at 53.1-59.5 dB over all 300 runs (no latch-up of the
  cross-coupled load).

The short form (tt/27, ss/125, ff/-40; CMRR with 10 MC runs) has 12/12 PASS and takes **about
25-30 s** with 3 parallel ngspice. `pytest tests/test_opamp.py` has 5 tests and takes about 23 s. The
full form (45 jobs, CMRR with 20 MC runs) takes about 95 s.

### Large-signal figures (no limit)

| corner | T (C) | slew + (V/us, diff) | slew - (V/us, diff) | linear diff. output swing (V) | Vocm in tran bench (V) |
|---|---|---|---|---|---|
| tt | -40 | 7.78 | 7.23 | -1.60 .. +1.60 | 0.8979 |
| tt | 27 | 7.98 | 7.51 | -1.60 .. +1.60 | 0.8978 |
| tt | 125 | 8.22 | 7.83 | -1.57 .. +1.57 | 0.8975 |
| ss | -40 | 7.76 | 7.29 | -1.60 .. +1.60 | 0.8965 |
| ss | 27 | 7.97 | 7.55 | -1.60 .. +1.60 | 0.8962 |
| ss | 125 | 8.18 | 7.84 | -1.57 .. +1.57 | 0.8958 |
| ff | -40 | 7.78 | 7.17 | -1.60 .. +1.60 | 0.8994 |
| ff | 27 | 8.00 | 7.47 | -1.60 .. +1.60 | 0.8993 |
| ff | 125 | 8.25 | 7.82 | -1.57 .. +1.57 | 0.8992 |
| sf | -40 | 8.04 | 7.29 | -1.62 .. +1.62 | 0.9050 |
| sf | 27 | 8.18 | 7.57 | -1.61 .. +1.61 | 0.9047 |
| sf | 125 | 8.39 | 7.89 | -1.57 .. +1.57 | 0.9047 |
| fs | -40 | 7.58 | 7.17 | -1.52 .. +1.52 | 0.8912 |
| fs | 27 | 7.84 | 7.45 | -1.57 .. +1.57 | 0.8912 |
| fs | 125 | 8.09 | 7.80 | -1.57 .. +1.57 | 0.8905 |

* **Output swing:** ±1.52 to ±1.62 V differential, i.e. about 0.1-1.7 V per output.
* **Output CM accuracy:** within ±7.2 mV of vcm at every corner (worst fs: -7.2 mV; sf: +5.2 mV).
* **Slew rate:** 7.2-8.4 V/us differential (about 3.6-4.2 V/us per output). It is limited by the fixed
  ~29 uA sink in M7/M8 into 2 pF plus the feedback network.
  * For the integrator this caps the large-signal amplitude at 5 MHz to roughly 0.12 V peak per side
    (SR/(2π f)).
  * At the THD test frequency of the transconductor (100 kHz) there is ample margin.
  * More second-stage current would raise it: the slew rate scales with I(M7). Class-AB drive of M7/M8
    is not implemented.

## Planted fault (brief: "a CMFB sense device opened")

Opening the drain of M9 (sense device on outp) gives these results at tt/27:
* the output CM moves to **1.047 V (+147 mV)**;
* CMFB phase margin 98° (still passes); CMFB loop crossover drops from 14.6 MHz to 0.92 MHz;
* CMFB loop DC gain 21 dB.

`cmfb_pm_deg` therefore does **not** catch this fault; only the output CM does. `tests/test_opamp.py`
checks that a healthy cell is within ±30 mV and that the M9-open netlist is more than 50 mV off. For the
fault to fail in the spec table itself, the lead would need a spec quantity for output-CM accuracy, or a
CMFB loop-gain/crossover check. `measure()` already returns an extra `vocm_err_mV` measurement (no row in
cab.toml yet), plus `fu_MHz`, `cmfb_dc_gain_dB` and `idd_uA`. The checker ignores quantities without a
row. This is a change to spec/cab.toml, which I did not make.

## Open items

* The design is schematic-level only: no layout and no extraction yet. The Rz/Cc zero placement is
  sensitive to parasitic C at the first-stage outputs (o1n/o1p). Re-check PM after extraction; lower
  `rz_l_um` (12-13 um gives 72-76 deg) if extraction eats margin.
* Slew rate is modest (see above).
* The MiM Cc is 2 x 19x19 um.

## Plots

Regenerate with `python3 -m ibtessa.plots --only opamp` (benches `opamp_loopgain.sp.j2`,
`opamp_cmfb_loopgain.sp.j2`, 2 pF per output, 1.8 V; curves from their `wrdata` vectors).
Measured in these runs: differential loop tt/27 fu 49.2 MHz PM 74.1°, ss/125 fu 35.8 MHz PM 78.4°,
ff/-40 fu 63.4 MHz PM 68.8° (|T| at 1 Hz 56.6 / 56.0 / 56.4 dB); CMFB loop tt/27 fu 14.6 MHz
PM 101.2°, ss/125 fu 11.5 MHz PM 102.4°, ff/-40 fu 17.1 MHz PM 100.8° (50.9 / 50.6 / 49.6 dB).

![Op-amp differential loop gain](img/opamp_loopgain.png)

![Op-amp CMFB loop gain](img/opamp_cmfb_loopgain.png)
