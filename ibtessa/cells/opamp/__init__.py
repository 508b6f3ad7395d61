"""Two-stage fully differential Miller op-amp with double-differential-pair CMFB.

Topology (xschem/opamp.sch, written by schematic.py from devices.DEVICES):
  bias     MB0 diode nfet on ibn (10 uA in); MT (input tail), MTA/MTB (CMFB tails) mirror it.
  stage 1  NMOS pair M1/M2 (input CM 0.9 V), PMOS load = diode M3d/M4d in parallel with a
           cross-coupled pair M3c/M4c (negative conductance; gain x 1/(1 - Wc/Wd)). The diodes
           fix the first-stage output CM, so M5/M6 carry a mirrored current.
           MS1/MS2 (~1 uA from the bias mirror) keep the loads and M5/M6 conducting even when the
           input pair is off, which removes the all-off DC state of the unity-feedback loop.
  stage 2  PMOS common source M5/M6, NMOS loads M7/M8 whose gates are driven by the CMFB.
  comp.    Miller Cc (MiM) in series with a nulling resistor Rz (res_high_po) per side.
  CMFB     double differential pair M9..M12 (M9/M12 sense outp/outn, M10/M11 see vcm),
           PMOS diodes M15 (sense side) / M16, mirror M17 into NMOS diode M18 = vcmfb,
           which sets M7/M8 (ratio W7/W18).
"""
