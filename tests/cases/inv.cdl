* Inverter of tests/cases/inv.dict.tcl, written by hand for tests/cdl.test
* ------------------------------------------------------------------------------
* tests/cases/inv.cdl
* Expected CDL of the test inverter.
* ------------------------------------------------------------------------------
.subckt inv A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
.ends
