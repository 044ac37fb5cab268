# ------------------------------------------------------------------------------
# tests/cases/nand_stack.dict.tcl
# Two-input NAND with a series n stack.
# ------------------------------------------------------------------------------

# The inner node x needs no contact. MPA and MPB differ in type, so a stack of both
# is cut in two.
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
