# ------------------------------------------------------------------------------
# tests/cases/cells/knurl_forms/knurl_forms.dict.tcl
# Case cell of the forms that the least-width count credits.
# ------------------------------------------------------------------------------
# Left to right: a NAND2 whose nfets step in threshold over their inner node; an n
# break hidden by an hvt pfet line, flanked by svt chain ends; an L 1.0 nfet that
# steps in threshold at VGND and in width at Q; a p break hidden by an nfet line,
# between p chain ends that take 0.06 along x at W 0.42 and 0.04 from W 0.44; an L
# 0.25 nfet in a pad's width; an n break hidden by a pfet_01v8 line of L 0.25, as
# the keeper's, between lvt chain ends. P3's W stops at 0.67: from 0.68 its hvtp
# comes within 0.38 of the hvtp that the kit's cells in the row above draw to their
# edge (hvtp.2).

set sizing {
    cell   knurl_forms
    drive  1
    about  {Case cell of the compact painter's forms, painted at its bounds by
        tests/paint_bounds.tcl and judged by signoff's drawn checks.}
    ports  {A B C E F G H K Y Z Q R S VPWR VGND VPB VNB}
    devices {
        N1 {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group nand
            d x1  g A  s VGND  b VNB
        }
        N2 {
            type nfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group nand
            d Y  g B  s x1  b VNB
        }
        P1 {
            type pfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group nand
            d Y  g A  s VPWR  b VPB
        }
        P2 {
            type pfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group nand
            d Y  g B  s VPWR  b VPB
        }
        P3 {
            type pfet_01v8_hvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.67}}  group hvt
            d Z  g Y  s VPWR  b VPB
        }
        N4 {
            type nfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group hvt
            d Z  g C  s VGND  b VNB
        }
        N5 {
            type nfet_01v8_lvt  role detector  w 0.42  l 1.0  nf 1
            bounds {w {0.42 0.42}}  group long
            d Q  g Z  s VGND  b VNB
        }
        P5 {
            type pfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group long
            d Q  g Z  s VPWR  b VPB
        }
        N6 {
            type nfet_01v8_lvt  role detector  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group long
            d Q  g E  s VGND  b VNB
        }
        P6 {
            type pfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group long
            d Q  g E  s VPWR  b VPB
        }
        N7 {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group short
            d R  g F  s VGND  b VNB
        }
        N8 {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.25  nf 1
            bounds {w {0.42 0.51}}  group short
            d R  g G  s VGND  b VNB
        }
        P8 {
            type pfet_01v8  role detector  w 0.44  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group short
            d R  g G  s VPWR  b VPB
        }
        P9 {
            type pfet_01v8  role detector  w 0.42  l 0.25  nf 1
            bounds {w {0.42 0.5}}  group keeper
            d S  g H  s VPWR  b VPB
        }
        N10 {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group keeper
            d S  g K  s VGND  b VNB
        }
    }
}
