# CAB (block `cab`)

## Architecture of the CAB as tiled (issue 13)

The compiler's CAB (`cab_m<M>_c<C>`, `ibtessa/templates/cab.spice.j2`, model in
`ibtessa/compiler/array.py`) holds **three** bias-offset cross-coupled transconductors, one
two-stage fully differential op-amp with its double-pair CMFB, two capacitor arrays (out_p -> xn,
out_n -> xp) and the routing switches. All three transconductors drive the op-amp's virtual ground:

    s C v_out = Gm_A v_A  +-  Gm_B v_B  -  Gm_C v_out          (C = code x Cu)

**Why three and not two.** The seed thesis's CAB has two tunable transconductors. A two-Gm CAB
sums at most two currents at its virtual ground. The configurations the brief asks for need three
in one CAB: the PI summer takes the input, the integrator's output and its own damping
(`H = (w_b1 s + w_a1 w_a0) / (s (s + w_c1))`); the band-pass input integrator takes the input, the
loop feedback from the second integrator and its own damping (`H = w_a0 s / (s^2 + w_c0 s +
w_b0 w_a1)`). With two Gm per CAB the band-pass must move its damping to the second integrator,
and the first integrator's output then has a zero at w_c/C (`(s + w0/Q)/(s^2 + ...)`): not a
band-pass. The low-pass needs two (A and C). So the CAB keeps three, and pays for it only when a
configuration uses them: a transconductor that is not routed is **powered down**.

**Each transconductor has its own mirror array** (bits `kma*`, `kmb*`, `kmc*`, KM = 1 + code), and
the three share the CAB's analog trim `vctrl` and capacitor code. Gain ratios are therefore mirror
ratios (matched devices, independent of corner), and the absolute frequency is set by the trim and
the capacitor code:
- integrator: A only, fu = Gm_A / (2 pi C);
- first-order low-pass: A and C: pole Gm_C / C, **DC gain Gm_A / Gm_C = KM_A / KM_C** (case: gain 2);
- PI (two CABs): CAB(0,0) integrates the input (the zero); CAB(0,1) takes CAB(0,0) on A, the input
  on B and its own output on C: Kp = Gm_B / Gm_C (case: 2), zero = Gm_A0 / C0 x Gm_A1 / Gm_B1, pole
  Gm_C / C placed 10x above the zero;
- band-pass biquad (two CABs): CAB(0,0) A = input, B = CAB(0,1) crossed, C = damping; CAB(0,1)
  integrates CAB(0,0): centre sqrt(w_b0 w_a1), **Q = centre / w_c0, peak gain = Gm_A0 / Gm_C0**
  (case: 1 MHz, Q 2, gain 1), each set by its own transconductor;
- PID (thesis ch. 4): the PI above plus a derivative from two CABs (a band-limited differentiator
  made of an integrator in the feedback path of a lossy integrator) summed in a third CAB; not yet
  a case in tests/cases (listed in spec/unmet.toml).

**Enables are the routing bits**: `sw_in` powers GmA and routes input A to it; `sw_b` / `sw_bx` power
GmB and route input B straight / crossed; `sw_fb` powers GmC and closes the feedback. Off, a
transmission gate opens the transconductor's bias input (`ibn` from its bias-tree branch) and an
nfet pulls it to vss, so its tail, followers, trim pair, output mirrors and CMFB (all mirrored from
ibn) carry no current; its inputs are tied to vcm and its outputs (mirror nfets and CMFB-driven
pfet loads, both without gate drive) are high-impedance. `rst` (integrator reset) is a CAB bit.
**All of a CAB's 23 bits (3 mirror bits, 4 cap bits) are contiguous** in the scan chain
(`ibtessa/compiler/bitmap.py`), so a CAB tile carries its own flip-flops.

## Excess phase at the 5 MHz end: what sets it (issue 13 item 5, measured)

Bench: the `integrator_ac` deck (one transconductor at KM 8, max trim, capacitor code 10, bias from
the constant-gm core through bias-tree branches), split into its parts with exploratory copies of
the same deck: (a) the transconductor alone with its outputs held at 0.9 V, Gm(f) = (i_outp -
i_outn)/v_id; (b) the transconductor replaced by an ideal VCCS of the same DC Gm, with ideal 3.1 pF
feedback capacitors (the op-amp in the integrator's own feedback factor C/(C + C_vg), C_vg = its
input and the array's parasitics); (c) as (b) with the real capacitor arrays; (d) as (c) plus the
real transconductor hung on the virtual ground with its inputs quiet (its output parasitics); (e) the
real integrator. Excess phase = |phase at fu| - 90 deg; tt/27, ss/125, ff/-40, 1.8 V.

| part | rev 4 (HEAD before) tt / ss / ff | rev 5 tt / ss / ff |
|---|---|---|
| (a) transconductor Gm phase at 5 MHz (KM 8, max trim) | **-41.3 / -42.2 / -40.0 deg** (Gm -3 dB at 5.7 / 5.5 / 6.1 MHz); KM 1: -6.2 | +2.0 / +1.9 / +1.7 deg (+0.54 / +0.61 / +0.48 dB) |
| (b) op-amp, ideal Gm, ideal C (fu ~4.3-5.5 MHz) | 9.4 / 9.5 / 9.6 deg; open-loop |A| at 5 MHz 15.4 dB | 7.7 / 6.9 / 9.1 deg; 17.5 dB |
| (c) + real capacitor arrays (switch and plate parasitics at the virtual ground) | 9.8 / - / 11.1 deg | 8.0 / - / 9.7 deg |
| (d) + the transconductor's output parasitics at the virtual ground | 10.8 / 10.2 / 12.0 deg | 8.9 / 8.0 / 10.5 deg |
| (e) the integrator (row `integrator_excess_phase`) | **42.7 / 41.3 / 44.2 deg** at fu 3.77 / 3.50 / 4.05 MHz | **7.4 / 6.5 / 9.4 deg** at fu 5.14 / 4.56 / 5.80 MHz |

(ss/125 (c) did not find its operating point with the ideal source and 1 GOhm DC paths; (d) does.)

What set it, in order: (1) **the transconductor's output mirror pole**, ~31-34 deg of the 41-44 at
fu: the 1:4 mirror's diode (one 1/2 um finger at the residual r ~ 0.85 uA, moderate inversion) drove
the gates of all 32 output fingers at KM 8, a pole at f_T/(1 + 4 KM) ~ 5.5-6 MHz; (2) the op-amp's
finite gain-bandwidth in the integrator's feedback factor, ~9.5 deg: the loop crossover with 2 pF
was 21.8-36.4 MHz, and the open-loop gain at 5 MHz only 15.4 dB (5.9x); (3) parasitics at the
virtual ground, ~1.5-2.5 deg: the arrays' bottom-plate switches (4 transmission gates of 35 + 50 um
per array) ~0.5-1.5 deg and the transconductor's output devices ~1 deg (with three transconductors
on the node, as tiled, about twice that). Inside the transconductor two more terms nearly cancelled
in rev 4 and still do: the follower output s is a ~27 MHz pole on both pairs (~10 deg at 5 MHz at
max trim, where the follower carried only 0.63 uA), and the offset-resistor RC at gb delays only the
weak pair, which makes a lead on the difference Gm = gm_s - gm_w (shorting it with 10 pF across the
resistor: -20 deg instead of -3 deg at 5 MHz, KM 8 max trim, tt).

What rev 5 changed (details and sizes in reports/transconductor.md and reports/opamp.md):
- transconductor output mirror: every mirror device one finger of 0.5/0.35 um (diode m 1, unit
  m 4; 0.42 um breaks met1 spacing in the gencell): Gm -3 dB at KM 8 5.7 MHz -> ~86 MHz (gate
  area on d1 66 -> 5.8 um2), free in current;
- transconductor followers: sinks 2.5 -> 3 units, W 4 -> 6 (+1.2 uA per transconductor): the
  follower pole moves up and the gb lead now nets +1.7..+2.0 deg at 5 MHz at max trim;
- op-amp: Miller cap 19 x 19 -> 13 x 19 um, Rz L 14.5 -> 16 um (free in current): (b) 9.5 -> 6.9-9.1 deg,
  PM at 2 pF 65.4-69.5 deg (short grid, >= 60).

Trade measured on the way (short grid, same decks): op-amp tail +30 % (+10.8 uA per CAB) buys a
further 1.1-1.5 deg; second stage 18 -> 30 um with Cc 14 x 19 (+25 uA) 2.2 deg; Cc below 12 x 19
costs phase margin (<= 65 deg at ff/-40) for < 0.5 deg. A 50 fF capacitor at gb (more of the gb
lead) gives 6.8-10.8 deg but +1 dB of Gm peaking at 5 MHz at max trim and +6.6 dB at min trim: not
used. Followers at 3.5 units (+2.3 uA per transconductor) give 4.3-6.7 deg but the CAB at tt/27,
1.98 V then draws ~301 uA: not used.

Note (not a row): at **min** trim the gb doublet is large: the Gm leads by +28..+36 deg and is
+3.1..+4.0 dB high at 5 MHz (KM 8 or KM 1, min trim, short grid); it was the same in rev 4 (+30 deg,
+3.4 dB at KM 1). An integrator set near 5 MHz with min trim and a small capacitor therefore leads
and runs fast; the row holds the max-trim setting (`fu5`).

## Current, supply and headroom of the CAB as tiled (measured, short grid)

`cab_tiled_dc` (bench on the compiler's CAB cell, `ibtessa/cells/cab/benches.py`): the CAB cell
with its four bias-tree branches on one supply, the constant-gm core on another; worst legal
configuration = every transconductor on (sw_in, sw_b, sw_fb), top KM on all three, max trim.

| configuration | tt/27 1.8 V | tt/27 1.98 V | ss/125 1.8 V | ss/125 1.98 V | ff/-40 1.8 V | ff/-40 1.98 V |
|---|---|---|---|---|---|---|
| transconductor rev 3, enables outside the cell | 485.4 | 696.6 | 544.1 | 853.0 | 445.2 | 562.9 |
| transconductor rev 4 (en pin, 1:4 mirrors, saturated tail) | 307.0 | 316.5 | 376.4 | 390.3 | 257.9 | 265.6 |
| intermediate: mirror of single 0.42/0.35 fingers (m), I0 0.43 Iss, op-amp Cc/Rz | 296.3 | 305.5 | 352.1 | 365.4 | 259.5 | 266.9 |
| **rev 5 + bias-tree branches halved (W 2 nf 1, ~2.9 uA; ibn diodes halved), followers 3 units W 6** | **289.6** | **298.5** | **344.9** | **357.7** | **252.6** | **259.8** |

The brief's figure is 300 uA. Rev 5 meets it at tt/27 (289.6 / 298.5 uA at 1.8 / 1.98 V) and
ff/-40, not at ss/125 (344.9 / 357.7 uA, +15 / +19 %); listed in spec/unmet.toml. Full grid
(`python3 -m ibtessa spec --block cab`, rev 5), worst configuration, uA at 1.8 / 1.98 V:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 243.5 / 250.7 | 289.6 / 298.5 | 358.2 / 370.8 |
| ss | 234.6 / 241.8 | 278.9 / 287.9 | 344.9 / 357.7 |
| ff | 252.6 / 259.8 | **300.7 / 309.7** | 374.8 / 388.8 |
| sf | 252.0 / 263.7 | 294.8 / **311.3** | 357.2 / 382.9 |
| fs | 232.3 / 238.0 | 279.3 / 285.9 | 349.8 / 359.0 |

Met at every -40 C point and at tt, ss, fs at 27 C; not at 125 C (+15..+30 %) nor ff/27 and sf/27 at
1.98 V. Supply rise 2.4-7.2 % (<= 15); cell headroom >= 66.2 mV (fs/-40, op-amp tail) at every point
(>= 50); the bias-tree branch's bottom device -25.2 mV worst (sf/125, listed).
Where rev 5's -17.5 uA at tt/27 (1.8 V) came from: the bias-tree branches -11.6 (four branches of
5.8 -> 2.9 uA; the transconductor's and the op-amp's ibn diodes halved with them, same finger
width, so every mirrored current is unchanged), I0 0.42 -> 0.43 Iss -10.7 (-12 % class-A output
residual), the L = 0.35 mirror's DIBL +2.9 (outputs at the virtual ground ~0.2 V above the diode:
unit/diode 4.2-4.4 instead of 4.0-4.2), followers +1.2 per transconductor +3.6. The hot corner
follows the constant-gm bias (+19 % from tt/27 to ss/125) while the signal each residual must
carry does not (Gm is flat over temperature): that is what the to_meet of the entry names. The rise from 1.8 V to 1.98 V is now +3.0..+3.7 % (derived row `cab_supply_rise`,
<= 15 %; rev 3: +26..+57 %). With rev 3, every transconductor off left 106.7 uA (op-amp, its
branch); GmA alone 231 uA.

`cab_op` (operating point, GmA and GmB at top KM/max trim and KM 1/min trim, op-amp in reset):
every cell device meant to be saturated keeps >= 94.9 mV (ss/125, op-amp tail MT) at 1.8 V
(derived row `cab_headroom`, >= 50 mV). The bias-tree branch's bottom device does not
(-23.0 mV at ss/125, 16.1 mV at tt/27): listed.

Rev 4's 41-44 deg excess phase at the 5 MHz end (rev 3: 12-18) came mostly from the
transconductor's output mirror, not from the op-amp's second stage cut (see "Excess phase at the
5 MHz end" above); rev 5: 6.5-9.4 deg on the short grid (fu_max now 36.5-44.8 MHz, was 12.6-14.1),
held to +-10 deg by the derived row `integrator_excess_phase` (spec/cab.toml), which replaces the
unmet entry. The cold fast corner is the closest (the highest Gm
puts code 10 highest). Full grid (rev 5): 4.98 (ss/-40) .. 9.68 deg (ff/27) at 14 of 15 points and
**10.21 deg at ff/125** (fu 5.74 MHz), listed in spec/unmet.toml (`at = ["ff 125C"]`: the harness now
takes a corner-temperature point there, so the short grid, which has ff only at -40 C, does not judge it).

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 6.97 | 7.38 | 8.24 |
| ss | 4.98 | 5.50 | 6.45 |
| ff | 9.41 | 9.68 | **10.21** |
| sf | 7.33 | 7.76 | 8.77 |
| fs | 7.07 | 7.39 | 7.90 |

## The Gm-C-opamp integrator bench (one transconductor)

Constant-gm bias, transconductor, op-amp and two 4-bit feedback capacitor arrays, all kit devices
(`ibtessa/cells/cab.py`, bench `benches/integrator_ac.sp.j2`). Range ends from `cab.settings()`:
**lo** = KM 1, vctrl 0 V, capacitor code 15; **hi** = KM 8, vctrl 1.8 V, capacitor code 1.
Input: differential AC 1 V around 0.9 V; 1 GOhm bench-only DC paths across each feedback capacitor.

## Integrator Bode at the two range ends

Regenerate with `python3 -m ibtessa.plots --only cab` (tt/27, ss/125, ff/-40; ~25 s).

![CAB integrator](img/cab_integrator.png)

The dotted reference lines are Gm/(sC) for tt/27: Gm is the small-signal Gm of the transconductor's
own DC bench at the same KM/vctrl (ideal 10 uA into ibn, outputs held at 0.9 V), C = code x the
nominal unit cap (`cap_array.unit_cap_fF()` = 310.0 fF). Measured in these runs (table from transconductor rev 1; the plot above is rev 3):

| end | Gm (tt/27, ideal bias) | C | ideal fu = Gm/(2 pi C) | measured fu tt/27 | ss/125 | ff/-40 | phase at fu (tt/ss/ff) |
|---|---|---|---|---|---|---|---|
| lo | 2.93 uA/V | 4.65 pF | 100 kHz | 0.102 MHz | 0.0888 MHz | 0.121 MHz | -91.0 / -90.8 / -91.5 deg |
| hi | 113.6 uA/V | 0.31 pF | 58 MHz | 19.6 MHz | 17.8 MHz | 21.1 MHz | -150 / -154 / -145 deg |

The low end follows Gm/(sC) closely. The high end follows it up to a few MHz and then falls off
(the measured fu is ~1/3 of the ideal 58 MHz, with ~60 deg excess phase at fu): at C = 0.31 pF the
integrator's unity frequency is close to the op-amp's own loop bandwidth (op-amp fu 36-63 MHz with
2 pF loads, reports/opamp.md), and parasitics at the op-amp input and array nodes are not small against C (likely causes; not separated by a bench here). The row
still passes (>= 5 MHz), but a filter mapped onto the top of the range will see this excess phase.
At the hi end the phase at 1 kHz heads towards -180 deg because of the pole of the 1 GOhm
bench DC path with 0.31 pF (~500 Hz), a bench artefact.

## Spec, all corners and temperatures (`python3 -m ibtessa spec --block cab`), transconductor rev 3, as measured

```
row            quantity           condition                                        measured        limit    margin  verdict  | brief
integrator_fu  fu_min_MHz         tt -40C KM=1 vctrl=min C=max ph=-88                0.1499       <= 0.2   +0.0501  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         tt 27C KM=1 vctrl=min C=max ph=-88                 0.1293       <= 0.2   +0.0707  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         tt 125C KM=1 vctrl=min C=max ph=-88                0.1134       <= 0.2   +0.0866  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss -40C KM=1 vctrl=min C=max ph=-88                0.1429       <= 0.2   +0.0571  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss 27C KM=1 vctrl=min C=max ph=-88                 0.1233       <= 0.2   +0.0767  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss 125C KM=1 vctrl=min C=max ph=-88                0.1082       <= 0.2   +0.0918  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff -40C KM=1 vctrl=min C=max ph=-88                0.1575       <= 0.2   +0.0425  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff 27C KM=1 vctrl=min C=max ph=-88                 0.1357       <= 0.2   +0.0643  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff 125C KM=1 vctrl=min C=max ph=-88                 0.119       <= 0.2    +0.081  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         sf -40C KM=1 vctrl=min C=max ph=-88                0.1453       <= 0.2   +0.0547  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         sf 27C KM=1 vctrl=min C=max ph=-88                 0.1265       <= 0.2   +0.0735  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         sf 125C KM=1 vctrl=min C=max ph=-88                 0.112       <= 0.2    +0.088  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         fs -40C KM=1 vctrl=min C=max ph=-88                0.1563       <= 0.2   +0.0437  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         fs 27C KM=1 vctrl=min C=max ph=-88                 0.1333       <= 0.2   +0.0667  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         fs 125C KM=1 vctrl=min C=max ph=-88                0.1156       <= 0.2   +0.0844  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt -40C KM=max vctrl=max C=min ph=-182              32.05         >= 5     +27.1  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt 27C KM=max vctrl=max C=min ph=-181               29.04         >= 5       +24  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt 125C KM=max vctrl=max C=min ph=-182              25.56         >= 5     +20.6  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss -40C KM=max vctrl=max C=min ph=-181               31.3         >= 5     +26.3  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss 27C KM=max vctrl=max C=min ph=-180               28.39         >= 5     +23.4  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss 125C KM=max vctrl=max C=min ph=-181              24.95         >= 5       +20  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff -40C KM=max vctrl=max C=min ph=-183              32.63         >= 5     +27.6  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff 27C KM=max vctrl=max C=min ph=-183                29.6         >= 5     +24.6  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff 125C KM=max vctrl=max C=min ph=-183              26.12         >= 5     +21.1  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         sf -40C KM=max vctrl=max C=min ph=-183              23.69         >= 5     +18.7  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         sf 27C KM=max vctrl=max C=min ph=-183                  20         >= 5       +15  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         sf 125C KM=max vctrl=max C=min ph=-185              17.44         >= 5     +12.4  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         fs -40C KM=max vctrl=max C=min ph=-182              33.97         >= 5       +29  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         fs 27C KM=max vctrl=max C=min ph=-182               33.04         >= 5       +28  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         fs 125C KM=max vctrl=max C=min ph=-181              29.93         >= 5     +24.9  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
cab_current    icab_uA            tt -40C 1.98V KM=max vctrl=max                      282.2       <= 300     +17.8  PASS     | CAB current at most 300 uA
cab_current    icab_uA            tt 27C 1.98V KM=max vctrl=max                       343.9       <= 300     -43.9  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            tt 125C 1.98V KM=max vctrl=max                      419.6       <= 300      -120  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ss -40C 1.98V KM=max vctrl=max                      286.9       <= 300     +13.1  PASS     | CAB current at most 300 uA
cab_current    icab_uA            ss 27C 1.98V KM=max vctrl=max                       349.3       <= 300     -49.3  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ss 125C 1.98V KM=max vctrl=max                      424.7       <= 300      -125  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ff -40C 1.98V KM=max vctrl=max                      277.6       <= 300     +22.4  PASS     | CAB current at most 300 uA
cab_current    icab_uA            ff 27C 1.98V KM=max vctrl=max                       338.8       <= 300     -38.8  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ff 125C 1.98V KM=max vctrl=max                      415.4       <= 300      -115  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            sf -40C 1.98V KM=max vctrl=max                      284.6       <= 300     +15.4  PASS     | CAB current at most 300 uA
cab_current    icab_uA            sf 27C 1.98V KM=max vctrl=max                       339.2       <= 300     -39.2  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            sf 125C 1.98V KM=max vctrl=max                      395.1       <= 300     -95.1  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            fs -40C 1.98V KM=max vctrl=max                        278       <= 300       +22  PASS     | CAB current at most 300 uA
cab_current    icab_uA            fs 27C 1.98V KM=max vctrl=max                       341.8       <= 300     -41.8  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            fs 125C 1.98V KM=max vctrl=max                      424.9       <= 300      -125  FAIL     | CAB current at most 300 uA
cab_area       cab_width_um       no measurement                                          -       <= 200         -  FAIL     | area at most 200 x 200 um
cab_area       cab_height_um      no measurement                                          -       <= 200         -  FAIL     | area at most 200 x 200 um
35 passed, 12 failed
```

`integrator_fu` passes at every corner and temperature (fu_min 0.108..0.158 MHz, fu_max 17.4..34.0 MHz;
phase -108.5 deg at 5 MHz at tt/27, KM 8, max trim, C code 1). `cab_current` (1.98 V, KM 8, vctrl max,
the whole 1x1 CAB including the bias core) FAILS at 27 and 125 C: with transconductor rev 3 (which
passes its own deviation row) the CAB splits at tt/27 into transconductor 197.5, op-amp 95.3 and bias
core 61.7 uA (split-supply copy of this bench); every current scales with the constant-gm bias
current, +22 % from 27 to 125 C (reports/bias.md). reports/transconductor.md lists what would close it.
`cab_area` has no measurement because there is no CAB layout yet, so it is reported FAIL.
