"""Reference circuits of the comparison, written here as SPICE (bench references, not library cells).

Devices: nfet_01v8 and pfet_01v8_hvt as in the kit's static cells; the MOS diodes are
nfet_01v8_lvt (gate tied to drain), the lowest-threshold device of the kit, since a diode-type stage
loses C*V*Vd per charge and wants the smallest turn-on voltage (Yoo & Kang, eq. 2).  Sizes are
one small size for all (pull-ups/diodes 1.0 um, pull-downs 0.65 um, L = 0.15 um): a 10 ns ramp
into 50 fF needs no more.

* ECRL_BUF -- PMOS-latch type (ECRL, paper Fig. 1 right): cross-coupled pfets from the power clock
  PC to OUT/OUTB; the input pair (phase of the preceding clock) pulls the other rail to VGND while
  PC rises; charge goes back to PC through the pfets until |Vtp| is left on the output.
  ECRL_BUF_LVT -- the same with pfet_01v8_lvt latch devices (smallest |Vtp| of the kit, its minimum
  L = 0.35 um): the family's loss goes with |Vtp|^2 (paper eq. 3), so both are shown.
* DIODE_INV -- diode type (paper Fig. 1 left): a MOS diode precharges OUT from PC on its rising
  ramp (to PC - Vd); an nfet from OUT to PC, gated by the input (phase two quarters later), lets OUT
  follow PC down (evaluation and recovery) when the input is high.  OUT = !IN while PC is low.
* ADCL_INV -- adiabatic dynamic CMOS logic inverter (Takahashi et al., Fig. 2): one sinusoidal
  power clock PHI; charging path PHI -> MOS diode -> pfet -> OUT, discharging path OUT -> nfet ->
  MOS diode -> PHI.  Levels Vd .. Vp - Vd, held between ramps; the input changes at PHI's extremes.
"""
from __future__ import annotations

N, P, D = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8_lvt"
L = 0.15
P_LVT, L_P_LVT = "sky130_fd_pr__pfet_01v8_lvt", 0.35
W_UP, W_DOWN = 1.0, 0.65

ECRL_BUF = f""".subckt ECRL_BUF IN INB OUT OUTB PC VPWR VGND
* pmos latch from the power clock; n-well on the DC supply
XP1 OUT OUTB PC VPWR {P} W={W_UP} L={L}
XP2 OUTB OUT PC VPWR {P} W={W_UP} L={L}
* input pair: INB pulls OUT low, IN pulls OUTB low (OUT = IN)
XN1 OUT INB VGND VGND {N} W={W_DOWN} L={L}
XN2 OUTB IN VGND VGND {N} W={W_DOWN} L={L}
.ends ECRL_BUF
"""

ECRL_BUF_LVT = (ECRL_BUF.replace("ECRL_BUF", "ECRL_BUF_LVT")
                .replace(f"{P} W={W_UP} L={L}", f"{P_LVT} W={W_UP} L={L_P_LVT}"))

DIODE_INV = f""".subckt DIODE_INV IN OUT PC VGND
* MOS diode PC -> OUT (gate on drain): precharge on PC's rising ramp
XD1 PC PC OUT VGND {D} W={W_UP} L={L}
* evaluation and recovery: OUT follows PC down when IN is high
XM1 OUT IN PC VGND {N} W={W_DOWN} L={L}
.ends DIODE_INV
"""

ADCL_INV = f""".subckt ADCL_INV IN OUT PHI VPWR VGND
* charging path PHI -> D1 -> M2 -> OUT
XD1 PHI PHI np VGND {D} W={W_UP} L={L}
XM2 OUT IN np VPWR {P} W={W_UP} L={L}
* discharging path OUT -> M1 -> D2 -> PHI
XM1 OUT IN nn VGND {N} W={W_DOWN} L={L}
XD2 nn nn PHI VGND {D} W={W_UP} L={L}
.ends ADCL_INV
"""

SUBCKTS = {"ECRL_BUF": ECRL_BUF, "ECRL_BUF_LVT": ECRL_BUF_LVT, "DIODE_INV": DIODE_INV, "ADCL_INV": ADCL_INV}
