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
| width | 83.72 um (182 sites) | 29.28 um (64 sites) | 7.36 um (16 sites) |
| area | 227.72 um2 | 79.64 um2 | 20.02 um2 |
| wiring capacitance (`knurl_rdff_1.wiring_fF`) | 139.5 fF | | |
| met2 shapes | 135 | | |
| met3 shapes | 64 | | |

The first layout's width and area are `signoff run signoff/knurl.toml` on a clean clone
of commit 12c1205 (figures `knurl_rdff_1.area_um2` and `knurl_rdff_1.wiring_fF`). Its met2
and met3 shapes are the rectangles of `cells/knurl_rdff_1/knurl_rdff_1.mag` painted by
that run. The least width is `bin/knurl width knurl_rdff_1`. The kit cell's width is the
SIZE of its LEF in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef`.

## 2. The count

`bin/knurl width` counts the least width from the sizing dict and `config/slice.tcl`
before anything is placed. Its parts for knurl_rdff_1 are listed below.

| part | count | width |
|---|---|---|
| gate lines, each with a 0.27 um pad and 0.21 um of poly space | 46 | 25.39 um |
| cell ends, 0.985 um from each side to the first gate edge | 2 | 1.85 um |
| diffusion breaks that no empty column can hold | 4 | 2.04 um |
| threshold windows (lvtn.9) | 0 | 0 um |
| total | | 29.28 um |

Each gate net gives as many lines as the larger of its p and n finger counts, and an
hvt pfet never shares a line with an lvt nfet. The n row's graph has 18 nets of odd
degree, so its fingers need at least nine chains, and only four lines carry no n gate
to hide a break in. Five lines are long (L 2.0, 1.0 and three of 0.8 um) and take 4.6 um
of the pad width.

## 3. Against the bar

The row-cell bar is 59 sites (27.14 um). The count of the unchanged dict is 2.14 um over
it before any routing, and the gate lines with their pads alone take 25.39 um. A second
gate-contact height does not fit the template. Two poly contacts one above the other need
0.19 um from the n row (licon.14), two licons of 0.17 um in pads 0.05 um larger (licon.8),
0.21 um between the pads (poly.2) and 0.235 um to the p row (licon.9 and psdm.5a), which is
1.075 um of height. The gap between the rows at the widest fingers is 0.60 um (y 0.885 to
1.485). Closing the bar therefore needs a change of the dict or of the template, which is
open in `signoff/pending` as `plan:painter:width_bar`.
