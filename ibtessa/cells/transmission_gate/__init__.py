"""CMOS transmission gate `transmission_gate` (pins a, b, en, vdd, vss) with switched bodies.

Topology (xschem/transmission_gate.sch, written by schematic.py from devices.DEVICES):
  MN   main nfet a-b, gate en, body = pb (isolated p-well: the layout must place MN in a deep
       n-well tied to vdd)
  MP   main pfet a-b, gate en_b, body = nb (its own n-well)
  body switches (minimum devices):
       MNt1 pb-b  gate en    (on:  p-well follows b, no body effect on MN)
       MNt2 pb-vss gate en_b (off: p-well at vss, normal off isolation)
       MPt1 nb-b  gate en_b  (on:  n-well follows b, no body effect on MP)
       MPt2 nb-vdd gate en   (off: n-well at vdd)
  MIn/MIp inverter en -> en_b.

Why switched bodies: with pfet_01v8 |Vt| ~ 1 V and nfet Vt ~ 0.8 V with body effect at
Vin = 0.9 V, a plain TG has a dead band near mid-rail at 1.62 V / -40 C (ss): the linear
program over the measured per-um conductances asks for Wn = 598 um and Wp = 963 um for
Ron <= 1.8 kOhm. With both bodies tied to the signal while on, it asks for Wn = 31, Wp = 49 um
(see reports/switch.md). In the off state the bodies go back to vss/vdd, so no junction is
forward biased whatever the voltages on a and b are.
"""

CELL = "transmission_gate"
