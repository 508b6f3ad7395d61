"""Fully differential bias-offset cross-coupled transconductor (seed thesis ch. 2.3.3 and 3.4).

Rev 4 (tiled CAB, issue 13; numbers in the commit messages of branch cab-tiled): tail 600/4 (~9 uA,
saturated at 1.8 V), quad 2.52/4 in 1.26 um fingers, follower 4/2 with 2.5 uA sinks, I0 sized as a
fraction (i0_frac) of a same-L copy of the tail, 1:4 output mirrors (diode one finger, unit four),
Vb trim ~1/2 of rev 3; CMFB and trim reference = the array's vcm pin (internal vdd/2 divider removed);
pin en powers the cell down. ibn ~2.9 uA from a W=2 bias-tree branch (rev 5; rev 4: ~5.8 uA, W=4). The rev 3 text below is history.

Topology (reports/transconductor.md has the hand analysis):
  * PMOS input quad M1..M4 (W/L = 5.6/4.3), common source vx, bulk tied to vx (no body effect, as
    in the thesis' P-type version), tail MTAIL ~31 uA (mirror of ibn via MNP/MPB).
    i1 = iD1 + iD4 (node d1), i2 = iD2 + iD3 (node d2);  i1 - i2 = -2 K Vb g vid  (eq. 2.67/3.5,
    g = follower gain ~0.8; the sign is absorbed by routing d1's mirror to outp).
  * Source-follower control stage (rev 3): one NMOS follower per input (FA1/FA2, source s1/s2)
    shifts the 0.9 V input CM down to ~0.25 V; s drives M1/M2 directly. A res_high_po offset
    resistor (two halves in series, s -> m -> gb) carries I_R from PMOS mirrors at gb into s, so
    gb = s + I_R R feeds M3/M4 and Vb = I_R * R exactly (same follower, same signal on both gates).
    Rev 2 split the resistor around s and pulled I_R out of ga = s - Vb/2 with NMOS sinks; at
    -40 C those sinks and the tail ran out of headroom (deviation 1.1..1.5 %). Rev 3 drops them:
    the follower sink SA (~7 uA) carries follower current + I_R, and the quad gates sit lower.
  * Analog trim pin vctrl (0..1.8 V, fixed range): a steering pair (vctrl against the internal
    vref = vdd/2) adds 0..~3.6 uA to a fixed ~0.8 uA part of I_R -> Vb ~40 mV .. ~0.2 V.
    With the CAB's constant-gm bias feeding ibn, I_R ~ 1/(mu_n R^2) and Vb = I_R R ~ 1/(mu_n R), so
    Gm = 2 K Vb g ~ mu_p / (mu_n R) is nearly flat over temperature and the trim span needed
    is small (reports/transconductor.md).
  * Residual subtraction: matched NMOS sinks MS1/MS2 (L=4, mirrored from an L=4 diode NSR fed by a
    PMOS copy PSR of the tail's bias diode, so I0 tracks Iss) take I0 ~ 7 uA out of d1 and d2;
    only i1 - I0 and i2 - I0 (~8.6 uA at balance) reach the diodes and the output array. The
    differential current i1 - i2 is untouched (I0 cancels), the class-A array current drops from
    KM * Iss to KM * 2 (Iss/2 - I0); I0 mismatch only adds an input offset.
  * Output: d1/d2 NMOS diodes mirrored 1:1 into a binary-weighted array, KM = 1 + sum b_n 2^n,
    switched at the gates by transmission gates (with pull-downs; own inverters); PMOS loads switched
    the same way, their gate vcmfb from a double-pair CMFB against vref (two equal PMOS diodes in
    series, each in its own well: vref = vdd/2).
Sign: a positive vid = v(inp) - v(inn) drives current OUT of outp (into the load) and INTO outn.
"""
