# knurl_rdff_1 layout

knurl_rdff_1 is drawn by the first painter of knurl, which places each series stack in
columns of its own along x and routes every net on rows of met1, met2 and met3. The
compact painter, with p over n in shared columns, is not built yet. This report puts the
first layout beside the least width that knurl counts for the cell and beside the kit's
flip-flop.

## 1. Widths and areas

The figures of the three layouts are given below. The kit cell has no sizing dict, so no
width is counted for it.

| figure | first layout | least width counted | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|---|
| width | 80.96 um (176 sites) | 27.09 um (59 sites) | 7.36 um (16 sites) |
| area | 220.21 um2 | 73.68 um2 | 20.02 um2 |
| wiring capacitance (`knurl_rdff_1.wiring_fF`) | 136.3 fF | | |
| met2 shapes | 159 | | |
| met3 shapes | 74 | | |

The first layout's figures are `signoff run signoff/knurl.toml --only drawn` on the
working tree of this report's commit, with the 0.135 um side keep-out (figures
`knurl_rdff_1.area_um2` and `knurl_rdff_1.wiring_fF`). Its met2 and met3 shapes are the
rectangles of the `cells/knurl_rdff_1/knurl_rdff_1.mag` that `make` painted for that run.
The least width is `bin/knurl width knurl_rdff_1`. The kit cell's width is the SIZE of its
LEF in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef`.

## 2. The count

`bin/knurl width` counts the least width from the sizing dict and `config/slice.tcl`
before anything is placed. Its parts for knurl_rdff_1 are listed below.

| part | count | width |
|---|---|---|
| gate lines, each with a 0.27 um pad and 0.21 um of poly space | 46 | 24.33 um |
| cell ends, 0.42 um from each side to the first gate edge | 2 | 0.72 um |
| diffusion breaks that no empty column can hold | 4 | 2.04 um |
| threshold windows (lvtn.9) | 0 | 0 um |
| total | | 27.09 um |

Each gate net gives as many lines as the larger of its p and n finger counts, and an
hvt pfet never shares a line with an lvt nfet. The n row's graph has 18 nets of odd
degree, so its fingers need at least nine chains, and only four lines carry no n gate
to hide a break in. Two lines are long (L 2.0 and 1.0 um) and take 2.5 um of the pad
width.

## 3. Against the bar

The row-cell bar is 59 sites (27.14 um). The count is 0.05 um under it, so a compact
layout must place the lines at the count with nothing added for routing. Two changes
brought the count there from 29.28 um. The side keep-out was measured in Magic's full
rules against the kit's cells and a copy of the cell, and diffusion needs only 0.135 um
from a side edge where the template had 0.70 um. The shadow clock's pfet went from L 0.8
to L 0.3 and two of its devices to L 0.15, for the cell to work after extraction.

A second gate-contact height does not fit the template. Two poly contacts one above the
other need 0.19 um from the n row (licon.14), two licons of 0.17 um in pads 0.05 um
larger (licon.8), 0.21 um between the pads (poly.2) and 0.235 um to the p row (licon.9 and
psdm.5a), which is 1.075 um of height. The gap between the rows at the widest fingers is
0.60 um (y 0.885 to 1.485). The bar stays open in `signoff/pending` as
`plan:painter:width_bar`.
