# tests/cases/nand_stack.dict.tcl: a two-input NAND, for tests/paint.test: a series n
# stack (MNA, MNB share the inner node x, which needs no contact), two parallel pfets,
# and an lvt/plain mix to cut a stack by type.
set sizing {
    cell  nand_stack
    drive 1
    ports {A B Y VPWR VGND VPB VNB}
    devices {
        MNA { type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1  bounds {w {0.42 0.51}}
              d Y  g A  s x  b VNB }
        MNB { type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1  bounds {w {0.42 0.51}}
              d x  g B  s VGND  b VNB }
        MPA { type pfet_01v8  role main  w 0.42  l 0.15  nf 1  bounds {w {0.42 0.86}}
              d Y  g A  s VPWR  b VPB }
        MPB { type pfet_01v8_hvt  role detector  w 0.42  l 0.15  nf 1  bounds {w {0.42 0.86}}
              d Y  g B  s VPWR  b VPB }
    }
}
