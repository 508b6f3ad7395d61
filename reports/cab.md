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
nominal unit cap (`cap_array.unit_cap_fF()` = 310.0 fF). Measured in these runs:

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

## Spec (short form), `python3 -m ibtessa spec --block cab --short`, as measured

```
row            quantity           condition                                        measured        limit    margin  verdict  | brief
integrator_fu  fu_min_MHz         tt 27C KM=1 vctrl=min C=max ph=-91                  0.102       <= 0.2    +0.098  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ss 125C KM=1 vctrl=min C=max ph=-91               0.08878       <= 0.2    +0.111  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_min_MHz         ff -40C KM=1 vctrl=min C=max ph=-91                0.1209       <= 0.2   +0.0791  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         tt 27C KM=max vctrl=max C=min ph=-150               19.57         >= 5     +14.6  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ss 125C KM=max vctrl=max C=min ph=-154              17.84         >= 5     +12.8  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
integrator_fu  fu_max_MHz         ff -40C KM=max vctrl=max C=min ph=-145              21.06         >= 5     +16.1  PASS     | Integrator unity frequency tunable from 0.2 to 5 MHz
cab_current    icab_uA            tt 27C 1.98V KM=max vctrl=max                       414.9       <= 300      -115  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ss 125C 1.98V KM=max vctrl=max                        516       <= 300      -216  FAIL     | CAB current at most 300 uA
cab_current    icab_uA            ff -40C 1.98V KM=max vctrl=max                        338       <= 300       -38  FAIL     | CAB current at most 300 uA
cab_area       cab_width_um       no measurement                                          -       <= 200         -  FAIL     | area at most 200 x 200 um
cab_area       cab_height_um      no measurement                                          -       <= 200         -  FAIL     | area at most 200 x 200 um
6 passed, 5 failed
```

`cab_current` FAILS as measured: 415 uA (tt/27), 516 uA (ss/125), 338 uA (ff/-40) at 1.98 V, KM 8,
vctrl max, against 300 uA. `cab_area` has no measurement because there is no CAB layout yet, so it
is reported FAIL.
