# ------------------------------------------------------------------------------
# config/slice.tcl
# Cell template shared by every knurl cell.
# ------------------------------------------------------------------------------
# knurl states these numbers; they are not the kit's standard-cell template. No knurl
# cell carries areaid.sc, so the full rules hold. All lengths in um.

namespace eval knurl::slice {
    # Row cells sit on the sky130hd site so that a block can place them beside kit cells.
    variable site_name      unithd
    variable site_w_um      0.46
    variable site_h_um      2.72

    # Supply rails: met1, 0.48 um wide, centred on y = 0 (VGND) and y = 2.72 (VPWR);
    # li1 rails under them, full width, as the kit's cells; rail contacts (mcon, and
    # licon on taps) on the 0.46 um grid at x = 0.23 + k * 0.46, or abutment fails ct.2/mcon.2.
    variable rail_w_um          0.48
    variable li_rail_lo_um      {-0.085 0.085}
    variable li_rail_hi_um      {2.635 2.805}
    variable rail_contact_pitch_um  0.46
    variable rail_contact_x0_um     0.23

    # n-well, equal to the kit cells' so the well is continuous at abutment.
    variable nwell_um       {1.305 2.91}

    # Implant bands across the whole width: the kit's inv_1, dfxtp_1 and fill_1 have
    # these (read from the kit's GDS); implants that stop short fail nsdm.1/psdm.1 at abutment.
    variable nsdm_um        {-0.19 1.015}
    variable psdm_um        {1.355 2.91}

    # Side edges. Diffusion ends 0.135 um inside a side edge (difftap.3 against
    # every kit neighbour tried and against a copy of the cell, in Magic's full
    # rules). The kit cells' hvtp band reaches their side edges, so a pfet_01v8_hvt
    # gate centre keeps 0.635 um from a side edge (hvtp.2 in the kit's KLayout deck).
    variable edge_keepout_um   0.135
    variable hvt_gate_edge_um  0.635

    # Diffusion rows (the widest finger that fits the row follows from these). Each row
    # keeps its threshold implant 0.19 um (half of lvtn.2 / hvtp.2, 0.38 um) from the
    # cell's top or bottom edge, so that a cell mirrored across a shared rail meets its
    # own lvtn and hvtp no closer than the rule: the implant grows 0.18 um past the
    # gate, so ndiff starts 0.375 um above y = 0 and pdiff ends 0.37 um below y = 2.72.
    # ndiff ends 0.34 um below the n-well (difftap.9) and 0.13 um inside the nsdm band;
    # pdiff starts 0.18 um inside the n-well (difftap.8).
    variable ndiff_um       {0.375 0.885}
    variable pdiff_um       {1.485 2.35}

    # Horizontal routing rows inside a cell: centres of the met1 and met2 rows between
    # the rails (0.42 um pitch: a 0.28 um met2 row and its 0.14 um space, met2.1/met2.2;
    # the lowest and highest keep 0.14 um from the 0.48 um rails), the rows that met3 may
    # use (0.33 um wide, 0.30 um apart: met3.1/met3.2), and the height of every gate's
    # poly contact, in the gap between the diffusion rows (licon 0.19 um from ndiff,
    # licon.14; 0.235 um from pdiff, licon.9 + psdm.5a).
    variable rows_y_um      {0.52 0.94 1.36 1.78 2.20}
    variable rows_met3      {0 2 4}
    variable gate_contact_y_um 1.16

    # Row-cell width bar: sky130hd's tapcell (-distance 14) leaves 59 free sites
    # between taps in inner rows
    variable width_bar_sites 59

    # The slice's vertical met2 tracks take 11 sites from the Razor cell's left side
    # (0.46 um pitch, offset 0.23); a row cell keeps its own met2 out of this span
    variable track_span_um  {0.0 5.06}

    # Shared met2 lines of the register slice, which reads them when it is built.
    # ERROR outputs are static drivers and are never joined, so each bit has its own
    # ERR track to the restore generator.
    variable slice_tracks   {CLK RESTORE PRE_N ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7}

    # Device limits of the full rules (no areaid.sc): least W and L, and the least L of
    # any pfet_01v8_lvt.
    variable w_min_um       0.42
    variable l_min_um       0.15
    variable l_min_pfet_lvt_um 0.35

    # The widest single finger that the row holds, by device polarity.
    proc finger_max_um {polarity} {
        variable ndiff_um
        variable pdiff_um
        switch -- $polarity {
            n { return [format %.3f [expr {[lindex $ndiff_um 1] - [lindex $ndiff_um 0]}]] }
            p { return [format %.3f [expr {[lindex $pdiff_um 1] - [lindex $pdiff_um 0]}]] }
            default { error "knurl::slice::finger_max_um: polarity must be n or p, not '$polarity'" }
        }
    }
}
