# ------------------------------------------------------------------------------
# tests/cases/w_not_number.dict.tcl
# A sizing dict with a garbled w.
# ------------------------------------------------------------------------------
set sizing {
    cell  w_not_number
    drive 1
    ports {A Y VPWR VGND VPB VNB}
    devices {
        MP {type pfet_01v8 role main w 0.84 l 0.15 nf 1 bounds {w {0.42 0.86}} d Y g A s VPWR b VPB}
        MN {type nfet_01v8_lvt role main w 0.5.5 l 0.15 nf 1 bounds {w {0.42 0.51}} d Y g A s VGND b VNB}
    }
}
