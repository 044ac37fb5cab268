# knurl_rdff_1 layout

knurl_rdff_1 is drawn by knurl's compact painter. Its devices stand in shared columns,
the p finger over the n finger, and neighbours in a row share a source or drain. li1
runs up the columns, six met1 rows run along the cell, and met2 is used only right of the
register slice's track span, where every met2 shape is an obstruction in the LEF. The
layout is LVS-clean and passes every rule but LU.2 and LU.3, which need a cell of about
30 um or less. This report puts the layout beside the first painter's, beside the least
width that knurl counts for the cell and beside the kit's flip-flop.

## 1. Widths and areas

The figures of the layouts are given below. The kit cell has no sizing dict, so no
width is counted for it.

| figure | compact layout | first layout | least width counted | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|---|---|
| width | 38.18 um (83 sites) | 80.96 um (176 sites) | 27.60 um (60 sites) | 7.36 um (16 sites) |
| area | 103.85 um2 | 220.21 um2 | 75.07 um2 | 20.02 um2 |
| wiring capacitance (`knurl_rdff_1.wiring_fF`) | 71.1 fF | 136.3 fF | | |
| met2 shapes | 151 | 159 | | |
| met3 shapes | 0 | 74 | | |

The compact layout's area and wiring capacitance are the figures of `signoff run
signoff/knurl.toml --only drawn` on the working tree of this report's commit, and its
shape counts are the rectangles of the `cells/knurl_rdff_1/knurl_rdff_1.mag` that `make`
painted for that run. The first layout's figures come from the same command at commit
09caaec, which wrote them into this report. The least width is `bin/knurl width knurl_rdff_1`, and the kit cell's width is
the SIZE of its LEF in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef`.

## 2. Placement

`bin/knurl place` searches the column order by annealing from a fixed seed over a fixed
count of moves (`knurl/place.tcl`), and writes it to
`cells/knurl_rdff_1/knurl_rdff_1.columns.tcl`, which the painter reads. A column holds one
n finger, one p finger, or both when they share a gate net. A pfet_01v8_hvt gate keeps
lvtn.9's 0.74 um from every nfet_01v8_lvt gate. Each row's fingers are turned so that
neighbours share a node wherever they can.

The search weighs the cell's width, the nets' total span, the most nets across any x and
the most nets across the slice's track span (x below 5.06 um), where the cell has met1
alone. The order in the repository places 52 columns.

## 3. Drawing and routing

Every node contact stands 0.34 um from its gate's centre (li.1 and li.3), so that li1
can run up the contact's column and the gate's column side by side. A node contact has
one licon, and a second one where the narrower finger beside a p contact is 0.76 um or
wider. A chain's end at a break has 0.04 um of diffusion past its contact along x where
the contact has 0.06 um above and below (licon.5a, licon.5c), which every n contact has
and a p contact from W 0.44 um; elsewhere it has 0.06 um. Every gate has its poly contact at y 1.16 um, in the gap between the rows, under
a full-width NPC band.

`knurl/route.py` routes the nets on a grid of the columns' x, with points added so that
no two stand more than 0.2 um apart. li1 runs on the device columns, met1 on six rows
from y 0.52 to 2.22 um (0.34 um apart) and between them, and met2 likewise right of
x 5.06 um. Every grid node, wire and via is a resource with its exact shapes, and two
resources of different nets conflict where any of their shapes stand closer than the
layer's spacing (li1 0.17 um, met1 and met2 0.14 um, mcon 0.19 um, via1 0.06 um as Magic
draws it), with Magic's square corner. Every grid point and shape edge is on the 0.005 um
grid. Nets are routed one after another and ripped up with a slowly rising price on
crowded resources (ten percent a pass, and a history of 0.3 on each crowded resource),
for at most 400 passes of each of three net orders. Gaps between two pieces of one net
that are narrower than the spacing are filled, since Magic reads them as notches. Port
nets stay off met2, since Magic would write any met2 of a port net into its LEF pin.

knurl_rdff_1 has 27 nets to route, with 114 terminals. The first net order converged
after 389 of its 400 passes in the paint of this report's commit. Convergence is the router's
weak point. Earlier schedules, with the price rising 20 to 50 percent a pass, routed
the cell in one paint and failed in the next after a change of a few nanometres in the
grid, so a sizing of the bounds run can still fail to route (section 4).

## 4. Against the count and the bar

The row-cell bar is 59 sites (27.14 um), and the count, for the tightest rows, is 27.60
um (60 sites), with lvtn.9 beside the hvt lines that hide breaks and the steps in
threshold at VGND, en and e1 (`reports/width.md`). The compact layout is 10.6 um wider
than the count. Most of that
is the routing column beside each gate: a contact 0.34 um from its gate's centre where
the count has 0.215 um adds 0.25 um at every contacted node and at every end of a
diffusion chain.
The layout therefore still fails LU.2 and LU.3 and the bar, which stay open in
`signoff/pending` (`plan:painter:width_bar`).

The bounds run (`tests/paint_bounds.tcl`) paints the cell at the six sizings of its
bounds from the same column order. In the run on this report's working tree five
routed, three with the first net order and two with the second (after 175 to 339
passes), and each passed `signoff run --only drc,lvs` but for LU.2 and LU.3. The
all-maximum sizing did not route in any of the three orders, and stands as a listed
miss in `signoff/pending`. It routed with the first order before a chain end at a break
took 0.04 um along x (section 3). Every sizing that routed draws 38.18 um, since the
widest finger of each row sets no column's pitch.

A second gate-contact height does not fit the template. Two poly contacts one above the
other need 0.19 um from the n row (licon.14), two licons of 0.17 um in pads 0.05 um
larger (licon.8), 0.21 um between the pads (poly.2) and 0.235 um to the p row (licon.9 and
psdm.5a), which is 1.075 um of height. The gap between the rows at the widest fingers is
0.60 um (y 0.885 to 1.485).
