# Why the extracted BN_BUF_1_HV chain fails at 3.3 V (and the schematic passes)

Bench: `yoboot.charact.hv_bench` (chain of 8, stage 0 from ideal dual-rail pulses, 25 MHz, tt),
on the R+C netlist after the coupling fix of [../extraction.md](../extraction.md). Before any
change: extracted tt 3.3 V 0/8 stages with full levels, stage-0 OUT high 2.73 V; tt 5 V gain
0.855 (schematic 0.926 / 0.936); full levels through all 8 stages from 4.0 V (build/hv/summary.md
of this branch, reproduced).

## What the waveforms say (stage 0, cycle 1, IN = 1, times in quarters q = 10 ns from phi0 start)

| t/q | phi2 | phi3 | phi0 | BOOT extracted | OUT extracted | BOOT, BOOT capacitors removed | OUT, same |
|---|---|---|---|---|---|---|---|
| -0.5 | 3.30 | 1.65 | 0 | 0.49 | 0 | 0.51 | 0 |
| 0 | 3.30 | 3.30 | 0 | **1.75** | 0 | **1.77** | 0 |
| 0.25 | 2.47 | 3.30 | 0.83 | 2.47 | 0.82 | 2.55 | 0.82 |
| 0.5 | 1.65 | 3.30 | 1.65 | 3.16 | 1.63 | 3.30 | 1.64 |
| 0.75 | 0.82 | 3.30 | 2.48 | 3.81 | 2.35 | 4.06 | 2.45 |
| 1.0 | 0 | 3.30 | 3.30 | 4.19 | 2.72 | 4.78 | 3.17 |
| 1.5 (sample) | 0 | 1.65 | 3.30 | 4.17 | **2.73** | 4.82 | **3.26** |

- **Not stage 0 of the bench, not discharge/fight**: stage 0 has ideal 3.3 V inputs and already
  fails (OUT 2.73 V); the '0' side's bootstrap node is at 0.00 V when phi0 starts; OUT low is fine.
- **Precharge level** is the same in schematic and extraction: BOOT reaches 1.75-1.78 V when phi0
  starts (VDD - 1.55 V: the source followers M3 (gate IN) and M2 (gate phi2) with the thick-oxide
  threshold and body effect, and the overdrive they need to follow a 10 ns ramp). After runs of 1s
  it creeps to 1.9-2.0 V (held charge from the cycle before).
- **Bootstrap gain is what differs.** BOOT gains 0.87 V per volt of phi0 on the first quarter
  step (0.94 with the BOOT capacitors removed), and the gain falls along the ramp: by
  t = 0.75 q BOOT - OUT = 1.46 V, which is the pass device's threshold at Vsb = 2.4 V (thick
  oxide, body effect), so the channel pinches off, OUT stops at 2.72 V and the last quarter step
  couples only 0.38 V/V. With the capacitors removed BOOT - OUT stays 1.6 V and OUT reaches 3.26 V.
  At 3.3 V there is ~0.1-0.2 V of margin between these two outcomes; at 5 V the same loss of
  ratio costs 8 points of gain (0.936 -> 0.855) but levels stay full.
- The next stage precharges from a 2.7 V input, so its BOOT starts lower: the chain decays to 0.

## Which capacitance (netlist surgery on the extracted netlist, 3 stages, 12 cycles, 3.3 V tt)

BOOT carries 2.74 fF of extracted capacitors (VNB 0.78, OUT 0.40, phi0 0.35, INB 0.27, phi2 0.23,
IN 0.21, phi3 0.16, VPB 0.12, VGND 0.09, VPWR 0.08; the pass gates present 23.7 fF at BOOT = 2 V,
`yoboot.extract.nodecap --devices`). phi0/OUT couplings help the bootstrap; phi2 falls during the
boost and phi3/IN fall before the sample (they subtract); the rest divide.

| netlist | stage-0 OUT high V | stage 0 gain | stages with full levels |
|---|---|---|---|
| extracted as is | 2.73 | 0.74 | 0/3 |
| all capacitors removed | 3.30 | 0.92 | 3/3 |
| only BOOT/BOOTB capacitors removed | 3.26 | 0.91 | 3/3 |
| BOOT to VNB/VPB/VGND/VPWR removed (1.07 fF) | 3.00 | 0.84 | 1/3 |
| BOOT to IN/INB/phi2/phi3 removed (0.87 fF) | 3.05 | 0.85 | 1/3 |
| precharge path (M2, M3) widened 0.42 -> 1.0 | 2.87 | 0.76 | 0/3 |

So the cause is the bootstrap gain: ~2 fF of layout capacitance on BOOT that does not move with
phi0, against ~24 fF of pass gate, is enough at 3.3 V to let the pass channel pinch off before
phi0 reaches the rail (threshold with body effect ~1.5 V at Vsb ~ 2.5-3 V).

## Sizing tried (real layouts from the generator, Magic extraction, LVS match, 8-stage chain, tt)

| variant | width um | 3.3 V full / stage-0 OUT V | 5 V gain | 5 V energy fJ |
|---|---|---|---|---|
| as committed: pass 3 x 2.5/1.0, control 0.42/0.5 | 15.84 | 0/8, 2.73 | 0.855 | 168 |
| pass L 1.5 | 18.72 | 0/8, 2.51 | 0.874 | 232 |
| pass L 2.0 | 22.08 | 0/8, 2.28 | 0.884 | 297 |
| pass 4 fingers L 1.0 | 18.24 | 0/8, 2.70 | 0.868 | 219 |
| pass 4 fingers L 0.8 | 16.80 | 0/8, 2.85 | 0.854 | 185 |
| control devices 0.84 (all) | 15.84 | 0/8, 2.74 | 0.834 | 178 |
| control devices 0.60 (all) | 15.84 | 0/8, 2.75 | 0.846 | 172 |

More gate area raises the 5 V gain (the capacitive ratio) but not the 3.3 V level: a longer gate
is a weaker device whose OUT lags phi0 (so the channel the gate couples to rises less) and whose
larger capacitance precharges lower through the same followers (L 2.0: BOOT 1.56 V at phi0 start
instead of 1.75 V). Wider control devices precharge higher (+0.09 V at 0.84) but put as much
junction and phi2 overlap on BOOT as they gain. What is left: take the ~2 fF of static and
falling-net capacitance off BOOT in the layout (route BOOT beside phi0/OUT, away from the INB
trunk, IN line and phi2/phi3 bars), and widen only the precharge path M2/M3 (the generator's
control strip has one W for all four devices).

## The fix: a native precharge path

The precharge level is the lever the sizing could not move: the precharge followers M3 (gate IN)
and M2 (gate phi2) are now the kit's thick-oxide native device `nfet_05v0_nvt` (minimum 0.42/0.9,
LVTN over the gate). Constant-current threshold (0.2 uA x W/L, Vds 0.1 V, tt), Vsb 0 / 1 / 2 / 3 V:
nfet_g5v0d10v5 0.78 / 1.00 / 1.16 / 1.28 V, nfet_05v0_nvt 0.09 / 0.26 / 0.41 / 0.54 V.
Only devices that precharge from phi3 are native; devices whose only job is to discharge to VGND
stay nfet_g5v0d10v5 (a native with its gate at 0 V would leak the bootstrap node).
The isolation device M2 still isolates: once phi2 is at 0 V its source (n1, held at the
precharge level or pulled down with phi3 after the sample) is at or above its gate.

First on the extracted netlist (surgery: the four precharge devices swapped, 3 stages, 12 cycles,
3.3 V tt): stage-0 OUT high 2.73 -> 3.297 V, full levels 0/3 -> 3/3, gain 0.74 -> 0.852. Then
in the generator (`layout/hv.py`: LVTN over native gates at lvtn.4b, a wider contact column where a
native gate meets an enhancement one; `Canvas.strip` takes an `("x", dx)` item for that), real
layouts, Magic/KLayout clean, LVS match, 8-stage chain, tt:

| BN_BUF_1_HV variant (native precharge) | width um | 3.3 V full / OUT high V / gain / E fJ | 5 V gain / E fJ |
|---|---|---|---|
| pass 3 x 2.5/1.0 | 17.76 | 8/8, 3.296, 0.846, 74 | 0.853, 180 |
| pass 4 x 2.5/1.0 (committed) | 20.16 | 8/8, 3.296, 0.860, 96 | 0.867, 233 |
| pass 3 x 2.5/2.0 | 23.52 | 8/8, 3.200, 0.877, 130 | 0.884, 316 |
| pass 3 x 2.5/3.0 | 29.76 | 1/8 (too weak to drive OUT at 3.3 V) | - |
| pass 4 x 2.5/1.0, natives 0.42/1.5 | 22.56 | - | 0.860, 225 |

The logic stages take the same change (AND2: MPA, MPB, M2, MPAN, MPBN, M7 native; XOR2: the
selectors MXA, MYN, MPB, MPN, MQB, MQN and M2, M7 native; MXN, MYA, MDA, MDB, MDBB, MDAB, M4, M9
stay nfet_g5v0d10v5). Longer natives (0.42/1.5) to cut their leakage: BN_AND2_1_HV loses 3.3 V
again (OUT 2.55 V, its precharge runs through two natives in series), BN_BUF_1_HV saves 3.5 %
energy at 5 V for 0.007 of gain. Figures of the sign-off run are in [summary.md](summary.md).

## Result (`make hv`, extracted, 25 MHz), before -> after

| cell | 3.3 V tt | 3.3 V ss | gain tt 3.3 / 5 V | gain ss 5 V | energy tt 5 V fJ | width um |
|---|---|---|---|---|---|---|
| BN_BUF_1_HV | 0/8 -> 8/8 full levels (OUT 2.73 -> 3.296 V) | 0/8 -> 8/8 (3.288 V) | - / 0.855 -> 0.860 / 0.867 | 0.856 -> 0.869 | 168 -> 233 | 15.84 -> 20.16 |
| BN_AND2_1_HV | wrong (2.42 V) -> ok (3.291 V) | wrong (2.19 V) -> ok (3.261 V) | 0.668 / 0.820 -> 0.845 / 0.840 | 0.850 -> 0.853 | 116 -> 237 | 19.68 -> 22.08 |
| BN_XOR2_1_HV | wrong (2.70 V) -> ok (3.299 V) | wrong (2.48 V) -> ok (3.297 V) | 0.762 / 0.881 -> 0.876 / 0.882 | 0.882 -> 0.883 | 157 -> 264 | 18.24 -> 21.60 |

The extracted buffer chain now keeps full levels through all 8 stages at every supply tried
(3.3, 3.6, 4, 4.4, 5 V; before: from 4.0 V). Sign-off: Magic 0/0, KLayout 0, LVS match.

Still short:
- every extracted verdict stays FAIL on the gain criterion (> 0.9): 0.84-0.88. What is left is
  the BOOT wiring itself (~2-2.5 fF against 24-32 fF of pass gate); more gate area trades drive
  (L) or OUT junction and bridge capacitance (fingers) for it, at a steep energy cost.
- energy: the fourth pass finger (BN_BUF_1_HV) and leakage of the natives with their gate at 0 V
  (phi3 to VGND through an off native precharge device and the on discharge path while phi2 is
  high, worst with a 5 V drain) raise the energy per cycle at 5 V by 39 % (BUF), 104 % (AND2),
  68 % (XOR2); the schematic buffer chain goes from 152 to 211 fJ at 5 V.
- the bootstrapped gates see up to 8.36 V extracted / 8.75 V schematic at 5 V (before: 7.92 /
  8.28 V), far beyond the thick-oxide device's 5 V gate rating; at 3.3 V up to 5.46 V.
