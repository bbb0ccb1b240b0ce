# BN_BUF_1 views (LEF, Liberty, OpenSTA)

Netlist: cells/BN_BUF_1/BN_BUF_1.spice (schematic, no parasitics). GDS: build/gds/BN_BUF_1.gds.

- LEF: src/yoboot/views/yoboot.lef, 11.96 x 2.72 (26 sites); `lef --check` clean against the GDS.
  OUT/OUTB li1 pin stubs carry no li1 label; they join the met1 OUT/OUTB pin through mcon.
- Liberty: yoboot__tt_025C_1v80.lib (ramps 2/4/8 ns), yoboot__ss_100C_1v60.lib (4/6/8/12/16 ns),
  loads 2/5/10 fF; index_1 is the phi0 20-80 % slew (0.6 x ramp). ~30 s per corner, both in parallel.
  The cell does not work at 1 ns ramps at tt (OUT does not recover below 20 % by the next cycle with 5 fF),
  nor at 2 ns at ss (OUT peaks at 1.25 V < 80 % of 1.6 V).
- Off-grid check (10 %): tt 3 ns/3.5 fF worst 4.2 %, tt 6 ns/7.5 fF pass; ss 5/7/10 ns worst 5.4 %.
  With ss ramps 4/8/16 ns the ss check failed (cell_fall 12.2 % at 6 ns), hence the 5-point ss grid.
- Setup/hold (IN, INB vs phi0 rising 50 %, middle grid point, 6 bisection steps):
  tt setup 4.0 ns, hold 0.0625 ns; ss setup 8.0 ns, hold 0.125 ns. The setup equals one whole phase:
  no later input edge passed (delay push-out <=10 %, peak >=90 %) at the bisection resolution (ramp/32).
- OpenSTA (chain s0 on P0/P2/P3 -> s1 on P1/P3/P0, tt, 4 ns phases): path s0/phi0 -> s0/OUT -> s1/IN
  reported; setup slack -0.027 ns (the 4.0 ns setup is the conservative bound above).
