# ------------------------------------------------------------------------------
# tests/cases/inv.dict.tcl
# Two-device inverter, the valid base case.
# ------------------------------------------------------------------------------
set sizing {
    cell  inv
    drive 1
    about "an inverter: A -> Y"
    ports {A Y VPWR VGND VPB VNB}
    devices {
        MP {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.86} nf {1 2}}
            group inv
            d Y  g A  s VPWR  b VPB
        }
        MN {
            type nfet_01v8_lvt  role main  w 0.50  l 0.15  nf 1
            bounds {w {0.42 0.51} nf {1 2}}
            group inv
            d Y  g A  s VGND  b VNB
        }
    }
}
