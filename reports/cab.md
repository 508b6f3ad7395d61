# CAB (block `cab`): Gm-C-opamp integrator at transistor level

Constant-gm bias, transconductor, op-amp and two 4-bit feedback capacitor arrays, all kit devices
(`ibtessa/cells/cab.py`, bench `benches/integrator_ac.sp.j2`). Range ends from `cab.settings()`:
**lo** = KM 1, vctrl 0 V, capacitor code 15; **hi** = KM 8, vctrl 1.8 V, capacitor code 1.
Input: differential AC 1 V around 0.9 V; 1 GOhm bench-only DC paths across each feedback capacitor.

## Integrator Bode at the two range ends

Regenerate with `python3 -m ibtessa.plots --only cab` (tt/27, ss/125, ff/-40; ~25 s).

![CAB integrator](img/cab_integrator.png)

The dotted reference lines are Gm/(sC) for tt/27: Gm is the small-signal Gm of the transconductor's
own DC bench at the same KM/vctrl (ideal 10 uA into ibn, outputs held at 0.9 V), C = code x the
nominal unit cap (`cap_array.unit_cap_fF()` = 310.0 fF). Measured in these runs (table from transconductor rev 1; the plot above is rev 2):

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

## Spec, all corners and temperatures (`python3 -m ibtessa spec --block cab`), transconductor rev 2, as measured

```
row            quantity           condition                                        measured        limit    margin  verdict  | brief
integrator_fu  fu_min_MHz         tt -40C KM=1 vctrl=min C=max ph=-92                0.1133       <= 0.2   +0.0867  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         tt 27C KM=1 vctrl=min C=max ph=-91                 0.1026       <= 0.2   +0.0974  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         tt 125C KM=1 vctrl=min C=max ph=-91               0.09511       <= 0.2    +0.105  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss -40C KM=1 vctrl=min C=max ph=-92                0.1056       <= 0.2   +0.0944  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss 27C KM=1 vctrl=min C=max ph=-91                0.09604       <= 0.2    +0.104  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss 125C KM=1 vctrl=min C=max ph=-91               0.08923       <= 0.2    +0.111  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff -40C KM=1 vctrl=min C=max ph=-91                0.1218       <= 0.2   +0.0782  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff 27C KM=1 vctrl=min C=max ph=-91                 0.1099       <= 0.2   +0.0901  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff 125C KM=1 vctrl=min C=max ph=-91                0.1015       <= 0.2   +0.0985  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         sf -40C KM=1 vctrl=min C=max ph=-91                0.1168       <= 0.2   +0.0832  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         sf 27C KM=1 vctrl=min C=max ph=-91                 0.1055       <= 0.2   +0.0945  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         sf 125C KM=1 vctrl=min C=max ph=-91               0.09789       <= 0.2    +0.102  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         fs -40C KM=1 vctrl=min C=max ph=-93                0.1108       <= 0.2   +0.0892  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         fs 27C KM=1 vctrl=min C=max ph=-91                 0.1013       <= 0.2   +0.0987  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         fs 125C KM=1 vctrl=min C=max ph=-91               0.09344       <= 0.2    +0.107  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt -40C KM=max vctrl=max C=min ph=-130              25.09         >= 5     +20.1  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt 27C KM=max vctrl=max C=min ph=-135                25.3         >= 5     +20.3  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt 125C KM=max vctrl=max C=min ph=-140              24.79         >= 5     +19.8  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss -40C KM=max vctrl=max C=min ph=-129              23.57         >= 5     +18.6  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss 27C KM=max vctrl=max C=min ph=-134               23.85         >= 5     +18.9  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss 125C KM=max vctrl=max C=min ph=-138              23.39         >= 5     +18.4  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff -40C KM=max vctrl=max C=min ph=-130              26.67         >= 5     +21.7  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff 27C KM=max vctrl=max C=min ph=-136               26.82         >= 5     +21.8  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff 125C KM=max vctrl=max C=min ph=-142              26.26         >= 5     +21.3  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         sf -40C KM=max vctrl=max C=min ph=-132              25.49         >= 5     +20.5  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         sf 27C KM=max vctrl=max C=min ph=-138               25.39         >= 5     +20.4  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         sf 125C KM=max vctrl=max C=min ph=-142              24.82         >= 5     +19.8  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         fs -40C KM=max vctrl=max C=min ph=-131              23.76         >= 5     +18.8  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         fs 27C KM=max vctrl=max C=min ph=-136               24.29         >= 5     +19.3  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         fs 125C KM=max vctrl=max C=min ph=-140              24.01         >= 5       +19  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
cab_current    icab_uA            tt -40C 1.98V KM=max vctrl=max                      238.9       <= 300     +61.1  PASS     | CAB current at most 300 uA
cab_current    icab_uA            tt 27C 1.98V KM=max vctrl=max                       292.4       <= 300     +7.63  PASS     | CAB current at most 300 uA
cab_current    icab_uA            tt 125C 1.98V KM=max vctrl=max                      363.8       <= 300     -63.8  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ss -40C 1.98V KM=max vctrl=max                      242.2       <= 300     +57.8  PASS     | CAB current at most 300 uA
cab_current    icab_uA            ss 27C 1.98V KM=max vctrl=max                       296.1       <= 300     +3.87  PASS     | CAB current at most 300 uA
cab_current    icab_uA            ss 125C 1.98V KM=max vctrl=max                      367.7       <= 300     -67.7  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ff -40C 1.98V KM=max vctrl=max                      235.7       <= 300     +64.3  PASS     | CAB current at most 300 uA
cab_current    icab_uA            ff 27C 1.98V KM=max vctrl=max                       288.8       <= 300     +11.2  PASS     | CAB current at most 300 uA
cab_current    icab_uA            ff 125C 1.98V KM=max vctrl=max                        361       <= 300       -61  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            sf -40C 1.98V KM=max vctrl=max                      243.4       <= 300     +56.6  PASS     | CAB current at most 300 uA
cab_current    icab_uA            sf 27C 1.98V KM=max vctrl=max                       296.3       <= 300     +3.74  PASS     | CAB current at most 300 uA
cab_current    icab_uA            sf 125C 1.98V KM=max vctrl=max                      366.3       <= 300     -66.3  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            fs -40C 1.98V KM=max vctrl=max                      234.1       <= 300     +65.9  PASS     | CAB current at most 300 uA
cab_current    icab_uA            fs 27C 1.98V KM=max vctrl=max                       288.3       <= 300     +11.7  PASS     | CAB current at most 300 uA
cab_current    icab_uA            fs 125C 1.98V KM=max vctrl=max                      361.3       <= 300     -61.3  FAIL     | CAB current at most 300 uA
cab_area       cab_width_um       no measurement                                          -       <= 200         -  FAIL     | area at most 200 x 200 um
cab_area       cab_height_um      no measurement                                          -       <= 200         -  FAIL     | area at most 200 x 200 um
40 passed, 7 failed
```

`integrator_fu` passes at every corner and temperature. `cab_current` (1.98 V, KM 8, vctrl max, the
whole 1x1 CAB including the bias core) FAILS where listed above: at hot/slow the op-amp and the bias
core alone take ~200 uA because the constant-gm bias current rises ~30 % there (reports/bias.md),
and every current in the transconductor scales with it (reports/transconductor.md has the breakdown).
`cab_area` has no measurement because there is no CAB layout yet, so it is reported FAIL.
