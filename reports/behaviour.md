# knurl_rdff_1 behaviour after extraction

The behaviour bench `benches/rdff1_behaviour.sp` runs sixteen late arrivals of D (eight
in each direction, from just after the rising edge to the falling edge), a restore
generator that raises RESTORE only after ERROR's 90% crossing, and on-time D changes in
both directions. Its post script `benches/rdff1_behaviour.tcl` reduces the raw measures
to the figures below. The layout is the first painter's (80.96 um wide), so its wiring is
long: 136 fF in all, 9.7 fF of it on cd1 and 7.6 fF on ckd.

## 1. Figures

The figures at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) are given below, on the CDL and on
the netlist that `signoff extract` writes. Each is `signoff sim signoff/knurl.toml
rdff1_behaviour --corner C` (with `--schematic` for the CDL) on the sources of commit
d8a08a8.

| figure | limit | CDL tt | CDL ss | extracted tt | extracted ss |
|---|---|---|---|---|---|
| err_late_frac | >= 0.9 | 0.9997 | 0.9996 | 0.9953 | -0.0009 |
| err_ontime_frac | <= 0.1 | 0.020 | 0.023 | 0.008 | 1.014 |
| restore_ok | >= 1 | 1 | 1 | 1 | 0 |
| cd1_delay_ps | | 185 | 248 | 753 | 1027 |
| ckd_delay_ps | | 210 | 297 | 906 | 1312 |
| shadow_hold_rise_ps | | 89 | 127 | 506 | 727 |
| shadow_hold_fall_ps | | 169 | 220 | 783 | 1106 |
| en_error_min_frac | | 0.0000 | 0.0000 | -0.002 | 0.018 |
| en_error_max_frac | | 0.056 | 0.064 | 0.087 | 1.024 |

The delays are the latest over the sixteen errant cycles, after CLK's falling 50% point.
The holds are the least time after CLK falls at which D may return without moving the
shadow node, found by a bisection in the bench's second part. That part first read its
windows through a function defined on the first run's time vector; written out on each
run's own, it gave the same holds at all four points.

## 2. At ss

At ss the extracted cell fails all three rows. ckd falls 1.31 ns after CLK falls, later
than the on-time D change at the stated shadow hold of 1.25 ns, so from scenario 2 on the
on-time D enters the shadow latch. ERROR then rises in the on-time cycles and not in the
errant cycles' windows, and the causal RESTORE never rises in the rising scenarios 2 to
14. The rows stand in `signoff/pending` with these figures.

A trial of a faster shadow clock (cd1 pfet W 0.865, L 0.25, ckd nfet W 0.51) with D moved
next to sh in the shadow's pfet stack brought ckd to 1.09 ns at ss and fifteen of the
sixteen scenarios through. The rising arrival at the falling edge still failed, and the
same change in the nfet stack left the first painter unable to route the cell, so neither
change was kept.

## 3. Second simulation

The shadow clock's delay was simulated a second time at tt, by an ngspice deck written
apart from the bench. On the same extracted netlist, with the first stimulus of the
earlier bench, it gave cd1 710 ps and ckd 864 ps after the first falling edge, where the
bench's sixteen cycles give 632 to 753 ps and 806 to 906 ps. On the CDL with the
extracted capacitance of cd1 (9.7 fF) and ckd (7.6 fF) added by hand it gave 371 ps and
513 ps, half the extracted delay. With the extracted capacitance of every net added (13.6
fF on ckp and 11.6 fF on ckn among them) it gave 587 ps and 729 ps, 17% and 16% under the
extracted delay. Most of the delay therefore comes from the clock buffers' own wiring and
the wires' resistance, not from cd1 and ckd alone, and the 10% that the comparison asked
for is not met by a capacitance-only deck.
