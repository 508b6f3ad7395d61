# Block `bias`: wide-swing cascode constant-gm bias with start-up (`constant_gm_bias`)

Files: `xschem/constant_gm_bias.sch/.sym` (written by `ibtessa/cells/constant_gm_bias/schematic.py`
from `devices.py`), `benches/bias_dc.sp.j2`, `benches/bias_startup.sp.j2`,
`ibtessa/cells/constant_gm_bias/benches.py` (`measure()`), the planted fault
`ibtessa.signoff.faults.bias_no_startup`, `tests/test_bias.py`.

Pins: `vdd vss vbp1 vbp2 vbn1 vbn2 iout0 iout1`. Only kit devices: `nfet_01v8`, `pfet_01v8`,
`res_high_po`. There are 23 transistors and 1 resistor.

## Topology

* **Beta multiplier (constant-gm core).**
  * Branch A: M5/M7 (pfet source + pfet cascode) feed M3/M1. M1 is diode-connected *through* its
    cascode M3 (the gate of M1 is at the drain of M3, net `vbn1`): this is the wide-swing connection.
  * Branch B: M6/M8 feed M4/M2. M2 = m x M1 with m = 8, and R_B sits in the source of M2. The pfet
    side is diode-connected through the cascode M8 (`vbp1` = drain of M8).
* **Wide-swing cascode gates.**
  * `vbn2`: the weak diode M11 ((W/L) = (W/L)_n / 8), fed by a copy of the pfet cascode source (M9/M10).
  * `vbp2`: the weak pfet diode M12 ((W/L) = (W/L)_p / 5), fed by a copy of the nfet cascode sink (M13/M14).
  * All cascodes have the same sizes as the devices they sit on.
* **Start-up.**
  * MS1 is a weak, always-on pfet (W/L = 0.42/20) that pulls the node `ns` up.
  * MS2 (W/L = 4/1, gate `vbn1`) pulls `ns` to about 5 mV once the loop conducts.
  * While `ns` is high, MS3 and MS4 (1/1) pull `vbp1` and `vbp2` down, which turns on every pfet of the loop.
  * In operation MS3/MS4 have Vgs of about 5 mV, so they leak pA and do not disturb the current.
* **Outputs.**
  * Two pfet cascode current sources M15/M17 -> `iout0` and M16/M18 -> `iout1`, 1:1 with the core.
    Each sources about 10 uA into a CAB's `ibn` diode.
  * Further outputs are copies of the same pfet pair on `vbp1`/`vbp2`. The NMOS gates `vbn1`/`vbn2`
    are also brought out.

Sizes (um, total W):

| device | W/L (nf) |
|---|---|
| M1, M3, M4, M13, M14 | 8/2 (2) |
| M2 | 64/2 (16) |
| every pfet M5–M10, M15–M18 | 8/2 (2) |
| M11 | 2/4 |
| M12 | 8/10 |
| R_B | res_high_po W = 1.41 (kit width), L = 40 |

## Hand analysis and sizing

* **Resistor.** R_B = 325 Ω/sq × (40 + 0.247)/1.41 + head 221 Ω ≈ 9.5 kΩ.
* **Current.** With m = 8, the square law gives I = 2(1 − 1/√m)²/(K'(W/L)R²).
  With K' = 228 uA/V² and W/L = 4 this is **10.1 uA**; simulated: **10.16 uA** (tt, 27 C).
* **Operating point.**
  * V(R_B) = 97 mV (simulated 96.6 mV).
  * M1 overdrive ≈ 0.15 V, which is moderate inversion.
* **Why m = 8 and W/L = 4.** I swept m = 2…32, W/L = 0.5…8 and L = 1…4 (tt/hh/ll, −40/27/125 C).
  * The total spread is set by two things: μ(T) against res_high_po's small TC
    (+0.51e-3/K), and the ±14 % sheet-resistance corners.
  * Deeper in weak inversion, the R-corner term shrinks (1/R instead of 1/R²), but the PTAT term (∝ T) grows.
  * Every working configuration landed at about −16/+22 % for temperature and −15/+20…28 % for the R corners.
  * m = 8 with W/L = 4 is within about 2 % of the best point I found (m = 16, W/L = 8, −28/+47 %),
    which needs a 4× larger M2. The fet corners move I by only about 3 % (the Vt terms cancel in the loop).
* **Wide-swing margins.** At tt and 27 C:
  * M1 Vds = 0.23 V (vbn2 = 0.97 V);
  * pfet source nodes sit at Vdd − 0.28 V;
  * vbp1 = 0.51 V and vbp2 = 0.16 V.

  At 1.62 V everything stays saturated: the current falls by only 0.6 %.
* **Supply current.** 60.6 uA at 1.8 V (tt, 27 C): four core/cascode-bias branches plus the two
  10 uA outputs. The milestone-1 budget allows a 20 uA bias share per CAB. If one bias cell feeds
  several CABs, its 40 uA core overhead is shared between them.

## Benches

* **`bias_dc.sp.j2`** (one deck per corner/temperature; `alter` over 1.62/1.8/1.98 V):
  * `iout0` goes into an ideal 0.6 V source and `iout1` into a diode-connected nfet (4/1), like a CAB's `ibn`.
  * `ibias_dev_pct` is the percent deviation from the tt/27 C/1.8 V value, for each output against
    its own reference. The worse of the two outputs is reported per condition.
* **`bias_startup.sp.j2`** (one deck per corner/temperature, one transient per supply waveform):
  * From 0 V on every node (the zero-current state), VDD rises 0 -> 1.8 V as a **step** (1 ns edge)
    and as linear **ramps of 1, 10 and 100 us**, each followed by 40 us at 1.8 V.
  * The cell netlist carries fet junction geometry (`add_junctions`): junction capacitance couples
    the supply edge into the gate lines and junction leakage is what could lift a core off zero.
  * **Start-up time = from VDD reaching 90 % of its final value (0.9 x the rise time) to the time
    after which |i − i_final| ≤ 5 % holds for good**, i_final = mean of the last 2 us, on `iout0`
    into a CAB-like diode load (nfet 4/1). A ramp the loop tracks is settled *before* VDD reaches
    90 %: that is a negative time, reported as 0 with the lead in the condition ("settled 4.7us before 90%").
  * A final current below half the DC current of the same corner and temperature is a failed
    start: the value is inf and the row fails.
  * Gear integration: with the default trapezoidal rule the 0 V probe current after the 1 ns step
    drifts and rings for microseconds (7.9 -> 8.2 uA over 5 us at ff −40 C, ±4 % point to point at a
    10 ns step) while every node voltage has settled within 0.3 us; that is an integration artefact,
    not a start-up, and gear removes it (same node voltages).
  * Conditions: the short grid tt/27, ss/125, ff/−40 plus the resistor corners hh/−40 and ll/125
    (CI); the full grid is 5 fet corners and hh/ll at −40/27/125 C (21 decks, 84 transients).

## Results (full grid, measured)

Row `bias_current`:
* Brief: ±20 %. Limit in force (milestone-1 revision): −50..+90 %.
* Measured: **−30.2 % (hh, −40 C, 1.62 V) .. +52.5 % (ll, 125 C, 1.98 V)**. All 63 conditions PASS
  the revised limit.
* **Against the brief's ±20 % it FAILS** at 20 of the 63 conditions:
  * tt/ss/fs at 125 C (all three supplies) and sf at 125 C (1.8 and 1.98 V);
  * hh at −40 C;
  * ll at 27 C and 125 C.

| corner | temp | I @1.62 V | dev | I @1.8 V | dev | I @1.98 V | dev |
|---|---|---|---|---|---|---|---|
| tt | -40C | 8.41uA | -17.2 % | 8.45uA | -16.8 % | 8.46uA | -16.7 % |
| tt | 27C | 10.10uA | -0.6 % | 10.16uA | +0.0 % | 10.17uA | +0.1 % |
| tt | 125C | 12.33uA | +21.4 % | 12.43uA | +22.4 % | 12.44uA | +22.5 % |
| ss | -40C | 8.59uA | -15.5 % | 8.66uA | -14.7 % | 8.67uA | -14.7 % |
| ss | 27C | 10.29uA | +1.3 % | 10.39uA | +2.3 % | 10.40uA | +2.4 % |
| ss | 125C | 12.54uA | +23.4 % | 12.70uA | +25.0 % | 12.71uA | +25.1 % |
| ff | -40C | 8.22uA | -19.1 % | 8.25uA | -18.8 % | 8.25uA | -18.7 % |
| ff | 27C | 9.89uA | -2.7 % | 9.93uA | -2.3 % | 9.94uA | -2.2 % |
| ff | 125C | 12.11uA | +19.2 % | 12.18uA | +19.8 % | 12.18uA | +19.9 % |
| sf | -40C | 8.23uA | -19.0 % | 8.34uA | -17.9 % | 8.35uA | -17.8 % |
| sf | 27C | 9.90uA | -2.6 % | 10.05uA | -1.0 % | 10.06uA | -1.0 % |
| sf | 125C | 12.13uA | +19.4 % | 12.33uA | +21.4 % | 12.34uA | +21.5 % |
| fs | -40C | 8.54uA | -16.0 % | 8.56uA | -15.7 % | 8.57uA | -15.7 % |
| fs | 27C | 10.24uA | +0.8 % | 10.27uA | +1.1 % | 10.27uA | +1.1 % |
| fs | 125C | 12.48uA | +22.9 % | 12.54uA | +23.4 % | 12.54uA | +23.5 % |
| hh | -40C | 7.09uA | -30.2 % | 7.11uA | -30.0 % | 7.12uA | -29.9 % |
| hh | 27C | 8.53uA | -16.1 % | 8.55uA | -15.8 % | 8.56uA | -15.8 % |
| hh | 125C | 10.44uA | +2.8 % | 10.47uA | +3.1 % | 10.48uA | +3.1 % |
| ll | -40C | 10.34uA | +1.7 % | 10.50uA | +3.4 % | 10.51uA | +3.5 % |
| ll | 27C | 12.36uA | +21.7 % | 12.64uA | +24.4 % | 12.65uA | +24.5 % |
| ll | 125C | 14.99uA | +47.5 % | 15.47uA | +52.3 % | 15.49uA | +52.5 % |

The I columns show `iout0` (into 0.6 V). `iout1` (into the diode) agrees within 0.15 %.

**Supply:** ±10 % moves I by −0.6 %/+0.1 % at tt 27 C. The worst case is −3.1 %/+0.2 % (ll 125 C),
each relative to the same corner at 1.8 V.

**Mismatch** (extra, not a spec row): tt_mm, 27 C, 30 fixed-seed runs (setseed 1000+k), ad-hoc deck in `build/bias_mc`.
* mean 10.16 uA, σ(I) = 0.20 uA (2.0 %).
* σ((iout1 − iout0)/I) = 1.2 %.

Row `bias_startup`: brief and limit: ≤ 10 us (unchanged). Measured worst (full grid, 84 transients):
**0.144 us (ss, 125 C, supply step)**. All PASS.

Start-up time in us from VDD at 90 % (negative: settled before VDD reached 90 %; the row reports 0):

| corner | T (C) | step | ramp 1 us | ramp 10 us | ramp 100 us |
|---|---|---|---|---|---|
| tt | -40 | 0.108 | 0.072 | -0.471 | -4.434 |
| tt | 27 | 0.117 | 0.077 | -0.500 | -4.696 |
| tt | 125 | 0.133 | 0.091 | -0.526 | -4.972 |
| ss | -40 | 0.111 | 0.077 | -0.377 | -3.392 |
| ss | 27 | 0.128 | 0.089 | -0.396 | -3.601 |
| ss | 125 | 0.144 | 0.100 | -0.420 | -3.775 |
| ff | -40 | 0.096 | 0.053 | -0.569 | -5.333 |
| ff | 27 | 0.108 | 0.060 | -0.614 | -5.778 |
| ff | 125 | 0.115 | 0.077 | -0.660 | -6.272 |
| sf | -40 | 0.118 | 0.086 | -0.262 | -2.230 |
| sf | 27 | 0.122 | 0.092 | -0.277 | -2.594 |
| sf | 125 | 0.137 | 0.103 | -0.330 | -2.874 |
| fs | -40 | 0.097 | 0.043 | -0.673 | -6.491 |
| fs | 27 | 0.115 | 0.055 | -0.702 | -6.792 |
| fs | 125 | 0.123 | 0.063 | -0.750 | -7.072 |
| hh | -40 | 0.102 | 0.054 | -0.631 | -5.934 |
| hh | 27 | 0.113 | 0.057 | -0.700 | -6.696 |
| hh | 125 | 0.125 | 0.060 | -0.806 | -7.672 |
| ll | -40 | 0.115 | 0.087 | -0.251 | -2.134 |
| ll | 27 | 0.128 | 0.100 | -0.201 | -1.796 |
| ll | 125 | 0.135 | 0.115 | -0.146 | -1.272 |

How to read it: after a step the kick (MS3/MS4) turns every pfet on, the current overshoots
(iout peaks at 23–30 uA, 54–74 ns after the edge) and settles within 0.10–0.14 us. A 1 us
ramp ends 0.04–0.12 us after VDD passes 90 %. A 10 or 100 us ramp is tracked: the loop conducts
long before the end, and the current (supply-independent to 0.6 % down to 1.62 V) is within 5 %
0.15–7.7 us before VDD reaches 90 %.

Hand analysis (`python3 -m ibtessa hand`, ibtessa/hand.py `bias_startup_us`): t1 = C_vbn1 Vgs1 / I
(the pfets charge the 880 fF of nfet gates on vbn1 to 0.72 V) = 63 ns plus t2 = ln(20) max(C/gm)
over the four gate lines, where vbp2 is slowest (the weak diode M12, W/L 8/10, on 860 fF: 26.7 ns)
= 80 ns: 0.14 us at tt/27 (measured 0.117), worst 0.21 us at hh/−40 (measured 0.102). t1 at I_ref
is an upper bound: the kick overdrives the pfets, most at cold where I_ref is lowest.

**Planted fault: start-up branch removed** (`ibtessa.signoff.faults.bias_no_startup()`: a copy of
the schematic netlist without MS1..MS4, written through `ibtessa.spiceio` into
build/faults/bias_no_startup/; no committed netlist is edited).
* Over the full grid (21 corner/temperatures × step and the three ramps = 84 transients) the core
  **never starts**: i_final = **2.4–7.1 pA** (hot corners highest), i.e. it stays in the
  zero-current state at every condition, not only at a slow ramp or a cold corner.
* What the supply edge does to the faulty core: the only current it draws is displacement current
  during the edge itself (iout 4.3–6.1 uA within the 1 ns step, 4–7 nA on the 1 us ramp, 0.4–0.7 nA
  on 10 us, 40–70 pA on 100 us: C dV/dt through the pfet gate and junction capacitances), and once
  the edge is over nothing holds vbp1/vbp2 below VDD. Junction leakage (pA, simulated with junction
  geometry) is six orders below the loop current and cannot lift it. So ramp coupling and leakage
  do not start this core at any ramp rate or corner.
* The DC operating point (`op`) of the same faulty netlist still finds the running state (10 uA):
  only a transient from 0 V shows the fault.
* `tests/test_bias.py::test_startup_fault_fails_the_row` runs the fault at tt/27 and ff/−40 (all
  four supply waveforms), asserts every final current < 1 nA and that the spec checker gives
  **FAIL** on every bias_startup line (value inf, condition "... stuck I=3.48pA").

**Short form** (tt/27 C, ss/125 C, ff/−40 C, plus hh/−40 C and ll/125 C for DC):
* 15 DC conditions and 5 start-up decks (20 transients).
* `pytest tests/test_bias.py`: 5 passed in 112 s on 2 cores (short spec 62 s, the planted fault 27 s).
* The full start-up grid (21 decks) ran in about 2.8 min on 2 cores; with the fault, 5.6 min.

## What fails / what would fix the brief's ±20 %

The brief's ±20 % is not met; the measured spread is −30/+52 %. The milestone-1 revised limit
(−50..+90 %) is met.

Possible fixes, none of which stays a pure constant-gm with a poly R_B:
* (a) Add a CTAT current (Vgs/R or Vt-referenced) to the PTAT-like output. That would need about
  3:1 CTAT:PTAT weighting and would lose gm·R tracking.
* (b) Trim R_B per die through configuration bits. This removes the ±14 % resistor-corner term;
  −17/+25 % from temperature would remain.
* (c) A master-slave Gm tuning loop (the brief's next release), which makes the absolute current
  irrelevant.

What the CAB really needs, gm ≈ const/R_B, holds by construction.

Not done: layout of this cell.

## Plots

Regenerate with `python3 -m ibtessa.plots --only bias` (bench `bias_dc.sp.j2`, 1.8 V only,
-40/-10/27/60/90/125 C, corners tt ss ff sf fs hh ll). iout0 (into 0.6 V) and iout1 (into the
diode nfet) differ by < 0.1 %, so the dashed iout1 curves lie under the solid ones. Measured iout0:
tt 8.45 / 10.16 / 12.43 uA at -40 / 27 / 125 C; extremes hh -40 C 7.11 uA (-30 % of tt/27) and
ll 125 C 15.47 uA (+52 %). The gray band is the brief's ±20 %; the spec row's revised limit is
-50/+90 % (spec/cab.toml).

![Bias current vs temperature](img/bias_current_vs_temp.png)
