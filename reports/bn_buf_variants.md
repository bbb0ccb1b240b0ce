# BN_BUF_1 circuit variants in 16-stage chains of themselves

Run: `python -m yoboot.sweep.buf_variants` on fb652b0, 2026-12-17.  Schematic level with the library's extracted BN_BUF_1 capacitances between named nets added to every stage (see the module's docstring), 10 fF of wire per rail, 16 pseudo-random cycles; a chain passes when every stage holds '1' >= 0.9 VDD and '0' <= 0.1 VDD mid phi0-plateau.  The overlay is one layout's: the figures rank circuits; the library's cells are judged on their own extraction (datasheets).

| variant | circuit | control gate area (um2, per rail) | tt fmax | ss fmax | tt 25 MHz: OUT high, energy/stage | ss 25 MHz: OUT high, energy/stage | extra fF on each bootstrap node tolerated (ss, 25 MHz) |
|---|---|---|---|---|---|---|---|
| before | BN_BUF_1 before issue 18: data on M3's gate, phi3 on its drain | 0.252 | fails 25 MHz | fails 25 MHz | -0.163 V, 4.3 fJ | -0.087 V, 2.0 fJ | fails with none |
| library | BN_BUF_1 now: data on M3's drain, M3 1.36 (tall), M2/M4/M5 0.42 | 0.393 | 50 MHz | 35 MHz | 1.787 V, 13.8 fJ | 1.770 V, 14.5 fJ | 1.00-1.25 |
| lower_half | data on the drain, M3 and M2 0.52 (all control devices in the lower half) | 0.282 | 35 MHz | 25 MHz | 1.775 V, 14.1 fJ | 1.731 V, 15.1 fJ | 0.50-0.75 |
| wide_m2 | data on the drain, M3 and M2 1.36 | 0.534 | 50 MHz | 50 MHz | 1.784 V, 15.7 fJ | 1.776 V, 16.5 fJ | 1.50-1.75 |
| eight | eight devices: data on the drain, no isolation M2/M7, pass 2 x 2.0/0.5 | 0.330 | 100 MHz | 100 MHz | 1.795 V, 11.7 fJ | 1.794 V, 12.0 fJ | 2.00-2.25 |

Per frequency (OUT high of the weakest stage / energy per stage per cycle; the climb stops at the first failure):

| variant | corner | 25 MHz | 35 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| before | tt_025C_1v80 | FAIL -0.163 V / 4.3 fJ | not run | not run | not run | not run |
| before | ss_100C_1v80 | FAIL -0.087 V / 2.0 fJ | not run | not run | not run | not run |
| library | tt_025C_1v80 | pass 1.787 V / 13.8 fJ | pass 1.769 V / 14.5 fJ | pass 1.707 V / 15.8 fJ | FAIL 1.568 V / 17.4 fJ | not run |
| library | ss_100C_1v80 | pass 1.770 V / 14.5 fJ | pass 1.719 V / 15.6 fJ | FAIL 1.583 V / 17.4 fJ | not run | not run |
| lower_half | tt_025C_1v80 | pass 1.775 V / 14.1 fJ | pass 1.730 V / 15.0 fJ | FAIL 1.604 V / 16.3 fJ | not run | not run |
| lower_half | ss_100C_1v80 | pass 1.731 V / 15.1 fJ | FAIL 1.614 V / 16.4 fJ | not run | not run | not run |
| wide_m2 | tt_025C_1v80 | pass 1.784 V / 15.7 fJ | pass 1.765 V / 16.4 fJ | pass 1.708 V / 17.5 fJ | FAIL 1.590 V / 18.8 fJ | not run |
| wide_m2 | ss_100C_1v80 | pass 1.776 V / 16.5 fJ | pass 1.743 V / 17.5 fJ | pass 1.653 V / 18.9 fJ | FAIL 1.490 V / 20.7 fJ | not run |
| eight | tt_025C_1v80 | pass 1.795 V / 11.7 fJ | pass 1.792 V / 12.0 fJ | pass 1.783 V / 12.5 fJ | pass 1.763 V / 13.3 fJ | pass 1.700 V / 14.4 fJ |
| eight | ss_100C_1v80 | pass 1.794 V / 12.0 fJ | pass 1.788 V / 12.4 fJ | pass 1.775 V / 13.1 fJ | pass 1.738 V / 14.1 fJ | pass 1.643 V / 15.5 fJ |

The library's buffers before issue 18, as `make charact` measured their extracted netlists at fe443b7 (their datasheets there); what they measure now is in cells/<cell>/datasheet.md:

- BN_BUF_1: 24 sites; between extracted stages at 3 fF of wire: tt 25 MHz pass at 14.0 fJ per cycle, ss_100C_1v80 fails; 16-stage chain: 1.782 V at the last stage at tt (13.9 fJ per stage), loses its level from u1 at ss.
- BN_BUF_2: 25 sites; at 20 fF between extracted stages: fails at tt and ss (18.0 / 21.1 fJ per cycle); 16-stage chain loses its level from u3 at tt, from u1 at ss.
- BN_BUF_4: 30 sites; at 40 fF between extracted stages: fails at tt and ss (28.0 / 35.2 fJ per cycle); 16-stage chain loses its level from u2 at tt, from u1 at ss.
