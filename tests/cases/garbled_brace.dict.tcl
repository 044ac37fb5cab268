# ------------------------------------------------------------------------------
# tests/cases/garbled_brace.dict.tcl
# A sizing dict whose devices brace never closes.
# ------------------------------------------------------------------------------
set sizing {
    cell  garbled_brace
    drive 1
    ports {A Y VPWR VGND VPB VNB}
    devices {
        MN {type nfet_01v8_lvt role main w 0.50 l 0.15 nf 1 bounds {w {0.42 0.51}} d Y g A s VGND b VNB}
}
