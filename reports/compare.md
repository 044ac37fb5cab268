# knurl_rdff_1 beside sky130_fd_sc_hd__dfxtp_1

knurl_rdff_1 is measured with knurl's timing bench on the netlist that `signoff extract`
writes from its compact layout, and the kit's sky130_fd_sc_hd__dfxtp_1 is extracted and
measured the same way. The kit flop has no target here. It shows what a plain flip-flop
of the kit costs in the same bench, so the Razor cell's overhead of area, delay and energy
can be read against it.

## 1. Bench

The bench is `benches/timing.sp` with each cell's own line (`benches/rdff1_timing.sp`,
`benches/dfxtp1_timing.sp`), run by `knurl/timing.tcl` in one ngspice session a corner.
CLK has a 5 ns period with a 2.5 ns positive phase, CLK and D are ideal ramps of 100 ps,
and Q drives 9.21 fF (four inv_1 A pins of the kit's tt Liberty). On knurl_rdff_1,
RESTORE is held low and PRE_N precharges the error node through the first rising edge.
The measured edge is CLK's second rising edge.

The figures are defined as follows.

| figure | definition |
|---|---|
| clk-to-Q | CLK 50% to Q 50%, with D's 50% point 2 ns before the edge |
| setup | the least D-to-CLK time at which clock-to-Q is at most 10% above that value |
| objective | setup plus clock-to-Q at that setup |
| hold | the least CLK-to-D time (negative before the edge) at which Q moves by less than 10% of VDD before the next edge |
| energy steady | supply energy per cycle with D held, the mean of D at 0 and at 1 |
| energy switching | supply energy per cycle with D toggling every cycle, 1.25 ns after CLK falls |
| CLK pin, D pin | the charge that each source pushes into its pin, times VDD, per cycle |

Setup and hold are found to 1 ps by a bracketing secant search (`knurl/search.tcl`).
Setup is searched from -0.3 ns to 2 ns and hold from -1 ns to 1.5 ns. Energies are
averaged over four cycles after two settling cycles, and the load is included. Where a
figure has two directions the worse one is listed, which is the greater.

## 2. Figures

The table below is from `bin/knurl measure knurl_rdff_1` and `bin/knurl measure
sky130_fd_sc_hd__dfxtp_1` at commit 843a9ab. Area is the LEF's SIZE, knurl's committed
LEF and the kit's.

| figure | knurl_rdff_1 tt | dfxtp_1 tt | knurl_rdff_1 ss | dfxtp_1 ss |
|---|---|---|---|---|
| area (um2) | 105.10 | 20.02 | 105.10 | 20.02 |
| clk-to-Q (ps) | 550.6 | 358.0 | 840.8 | 572.3 |
| setup (ps) | 488.0 | 109.6 | 683.7 | 214.4 |
| hold (ps) | -193.9 | -46.1 | -338.4 | -89.2 |
| objective (ps) | 1082.8 | 493.7 | 1542.9 | 837.1 |
| energy steady (fJ) | 122.42 | 41.67 | 97.84 | 33.12 |
| energy switching (fJ) | 313.20 | 93.94 | 247.25 | 74.52 |
| CLK pin (fJ) | 7.68 | 7.73 | 5.58 | 5.42 |
| D pin (fJ) | 12.41 | 4.31 | 9.52 | 3.15 |

Each direction is given below, Q rising first and Q falling second.

| figure | knurl_rdff_1 tt | dfxtp_1 tt | knurl_rdff_1 ss | dfxtp_1 ss |
|---|---|---|---|---|
| clk-to-Q (ps) | 550.6, 540.9 | 358.0, 349.5 | 840.8, 781.3 | 572.3, 566.5 |
| setup (ps) | 197.5, 488.0 | 65.1, 109.6 | 345.7, 683.7 | 134.0, 214.4 |
| hold (ps) | -193.9, -336.5 | -46.1, -102.0 | -338.4, -449.6 | -89.2, -175.9 |
| objective (ps) | 802.0, 1082.8 | 458.7, 493.7 | 1264.6, 1542.9 | 762.9, 837.1 |
| transients | 32, 34 | 32, 39 | 35, 37 | 28, 33 |

The Razor cell's objective is 2.2 times the kit flop's at tt and 1.8 times at ss. Its
setup with D falling is the longest figure. Its steady energy is 2.9 times the kit
flop's. In one steady cycle at tt the supply current peaked at 85 uA about 0.2 ns after
CLK fell and was still 37 uA 1 ns after it, while cd1 rose and ckd fell (the delayed
shadow clock), and it was under 0.3 uA 2 ns after the edge. The reference paper's 22% and 65% energy
overheads are taken against a plain flip-flop of the same library and are compared only
once knurl_dff_1 exists (`plan:cell:knurl_dff_1`).

One `bin/knurl measure knurl_rdff_1` ran the timing bench at tt and ss at once in 398 s
on this machine at commit 843a9ab (about 70 transients a corner), and the kit flop's in
27 s. From commit 87277c8 each corner also runs the margins bench, and the same command
took 914 s while a faults run shared the machine. It gave the same timing figures and
margins of 86.6 and 99.4 mV at tt, 122.6 and 77.8 mV at ss.

## 3. Second simulation and hand checks

`signoff sim` runs the same bench as the command bench `rdff1_timing`, with its own
model header and its own extraction. `signoff sim signoff/knurl.toml rdff1_timing
--corner tt` at commit 843a9ab gave every figure of the tt column above to the last
printed digit,
setup 197.5 and 488.0 ps among them, so knurl's deck and header agree with signoff's.

`benches/rdff1_timing_check.sp` measures the same stimulus with ngspice's own `meas`
instead of knurl's Tcl. It was run as `signoff sim signoff/knurl.toml rdff1_timing_check
--corner C` at commit 843a9ab, on signoff's own extraction of the same layout.

| figure | knurl tt | check tt | knurl ss | check ss |
|---|---|---|---|---|
| clk-to-Q, Q rising (ps) | 550.6 | 550.6 | 840.8 | 840.76 |
| clk-to-Q, Q falling (ps) | 540.9 | 540.9 | 781.3 | 781.31 |
| energy switching (fJ) | 313.20 | 312.37 | 247.25 | 247.52 |

The same check runs the switching case again with the load doubled. The step in supply
energy must equal the added 9.21 fF's C V^2 / 2 a cycle, since Q rises every other cycle.
At tt the step was 14.76 fJ against 14.92 fJ by hand, and at ss 11.77 fJ against 11.79 fJ.
A factor of 2 in the energy, or a charge counted with the wrong sign, would show there.

The pin energies give 2.39 fF (CLK) and 2.66 fF (D) for the kit flop, against 1.79 fF and
1.68 fF of its tt Liberty. The bench counts the Miller charge of the pin's gates while
their drains switch, which a Liberty pin capacitance leaves out.

knurl_rdff_1's area of 105.10 um2 from its LEF's SIZE (38.64 x 2.72 um) equals signoff's
figure `knurl_rdff_1.area_um2` (105.1008) in CI's run on a clean clone of commit 486ea30,
whose layout is the one measured here. The layout painted since chain ends at breaks
take 0.04 um along x is 38.18 um wide (103.85 um2), and this comparison was not run on
it.
