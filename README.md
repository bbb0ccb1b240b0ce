# Yoboot — BNCRL standard cells for SKY130

```sh
make        # builds the library: venv, every cell, every view, reports (all under build/)
make test   # runs the tests (builds first)
```

Both run on a chip machine (Magic, netgen, KLayout, ngspice, Icarus Verilog, OpenSTA on PATH,
`PDK_ROOT` with sky130A). `.ci/run` calls `make test`.

Yoboot is an open library of **bootstrapped NMOS charge-recovery logic** (Yoo & Kang, "A
Bootstrapped NMOS Charge Recovery Logic") that sits in ordinary `sky130_fd_sc_hd` rows: 2.72 um
rows, `unithd` sites, met1 VPWR/VGND rails, sc_hd well/implant edges, kit taps
(`sky130_fd_sc_hd__tapvpwrvgnd_1`). Four trapezoidal power clocks phi0..phi3 reach the cells
on met1 bars (pins `USE CLOCK`) that met2 stripes can land on anywhere along the cell.

## Cells

| cell | function | size | status |
|---|---|---|---|
| [BN_BUF_1](cells/BN_BUF_1/datasheet.md) | BNCRL buffer/inverter stage, latched on phi0 | 11.04 x 2.72 um (24 sites) | DRC/LVS clean, function at tt and ss_100C_1v80 after extraction |

Per-cell sign-off tables are in [reports/](reports/); the committed LEF and Liberty in [lib/](lib/)
(`yoboot.lef`, `yoboot__tt_025C_1v80.lib`, `yoboot__ss_100C_1v80.lib`).

## The flow (one module per step, a make target per stage)

| step | code | output |
|---|---|---|
| template (rows, tracks, rails, layers, rule values) | `src/yoboot/template.py` | read by every generator, view writer and script |
| cell sources | `cells/<CELL>/`: `<CELL>.spice` (schematic, written from the circuit), `<CELL>.v` (Verilog model), `layout.py`, `cell.toml` (pins, phases), `datasheet.md` | |
| layout | `src/yoboot/layout/` (canvas, build, PNG) | `build/gds/<CELL>.gds`, `build/png/<CELL>.png` |
| sign-off (`make signoff`) | `src/yoboot/signoff/` | Magic `drc(full)` of the cell between two kit taps and of a 3-row abutment array (rows flipped in Y, copies mirrored in X, next to kit `inv_1`/`dlxtp_1`), the kit KLayout deck `sky130A_mr.drc` with `feol`, `beol`, `offgrid` on (all cells in one GDS, one KLayout run), netgen LVS requiring "Circuits match uniquely" |
| extraction | `src/yoboot/extract/` (Magic Tcl) | `build/ext/<CELL>.pex.spice` (extresist R + all C), `build/ext/<CELL>.lvs.spice` |
| characterisation (`make charact`) | `src/yoboot/charact/` | one ngspice session per corner loads `libs.tech/combined/sky130.lib.spice` once and runs every cell's bench: pseudo-random dual-rail input through a BNCRL driver stage, outputs compared with the Verilog model run in Icarus; swing, bootstrap peak, gate-oxide stress, energy per cycle from the phase sources, max frequency; Liberty timing tables |
| views (`make views`) | `src/yoboot/views/` | `build/lef`, `build/lib`, OpenSTA read-back with a four-clock SDC; fails when `lib/` differs from the regenerated views |
| reports | `src/yoboot/reports.py` | `build/reports`, `build/datasheets` |

`make commit` copies regenerated views, reports, datasheets and layout pictures into the tree
after a deliberate change (review the diff). Generated files otherwise stay in `build/`.

## What is used from which package

- **PDKMaster 0.12 + c4m-pdk-sky130 0.2.7**: the technology's rule values (widths, spacings,
  enclosures of diff, poly, li, met1, licon, mcon, implants) in `template.rules()`. Rules
  PDKMaster does not expose (licon-to-diff 0.19, LVTN gate enclosure 0.18, NPC enclosure 0.1) are
  stated there with their kit rule names.
- **c4m-flexcell: not used.** Its `ActiveColumnsCell` assumes a static pull-up/pull-down column
  pair, li-only rails and in-cell taps; BN cells are NMOS chains with power clocks on met1
  bars. Yoboot's own canvas (`layout/canvas.py`) draws on the kit's GDS layers with **gdstk**,
  including those c4m-pdk-sky130's GDS map lacks (tap 65/44, npc 95/20, VNB 122/16, boundary 236/0).
- **klayout.db / klayout.lay**: the sign-off harness GDS (kit taps and cells instantiated from
  the kit GDS at build time, never copied into the repository), LEF reading of GDS pins, PNGs.
- **Magic Tcl** for DRC and extraction, **netgen** for LVS, **ngspice**, **Icarus**, **OpenSTA**.

## Design notes (measured, see the datasheet)

- The lvt diffusion of the lower half is capped at 0.37..0.89 um: LVTN must stay 0.19 um inside
  the VGND edge or a flipped row's LVTN violates `lvtn.2`. The bootstrapped pass devices need far
  more gate (and drive) than that: after extraction about 2 fF of wiring sits on the bootstrap
  node, and two 0.52x1.25 fingers then reached only 1.35 V on OUT. So BN cells open a p-substrate
  notch in the upper half: the nwell keeps the sc_hd profile at both edges (0.84 um stubs) and
  under VPWR (0.84 um strip), and the pass devices (2 x 1.36/1.0) stand in the notch.
- Magic extraction: the parasitic netlist is written before the LVS one; `ext2spice lvs` (and
  `extract no all` + `do`) left capacitances ~100x too large (checked on the kit's `inv_1`).
- ss_100C_1v60 does not work: the bootstrap node precharges to ~0.8 V at 1.6 V and would need
  ~98 % bootstrap gain. The library ships tt_025C_1v80 and ss_100C_1v80 Liberty; the 1.6 V
  corner is simulated and reported in each datasheet.
- The bootstrap stresses the pass devices' gate oxide beyond the documented 1.95 V (datasheet).
