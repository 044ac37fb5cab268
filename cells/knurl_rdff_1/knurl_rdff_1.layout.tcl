# ------------------------------------------------------------------------------
# cells/knurl_rdff_1/knurl_rdff_1.layout.tcl
# Stack order of knurl_rdff_1 for the painter.
# ------------------------------------------------------------------------------
# Each stack is a chain of series devices sharing diffusion, drawn left to right.
# The order was chosen to keep the long nets (ckp, ckn, cd1, sh, shb, s, en) short.

set stacks {
    {q_n}
    {ns_n}
    {q_p}
    {ps_p}
    {ps_n}
    {ns_p kp_p}
    {nsb_p err_p}
    {nsb_n err_n}
    {det_ps_n det_nsb_n}
    {det_ck_n}
    {ckn_p ckp_p}
    {ckn_n ckp_n}
    {sl_ck_p sl_p sfb_p sfb_ck_p}
    {pre_p}
    {sb_p sbb_p}
    {mfb_ck_n mfb_n mb_n}
    {sl_ck_n sl_n sfb_n sfb_ck_n}
    {sb_n sbb_n}
    {cmp_ck_n cmp_cd_n cmp_sbb_n cmp_shb_n cmp_sh_n cmp_sb_n}
    {cd1_n ckd_n}
    {mfb_ck_p mfb_p mb_p}
    {cd1_p ckd_p}
    {shb_p}
    {mi_ck_n mux_rb_n mux_d_n mux_sh_n mux_r_n}
    {mi_ck_p mux_r_p mux_d_p mux_sh_p mux_rb_p}
    {shi_ck_n shi_rb_n shi_d_n shf_n shf_ck_n shf_r_n}
    {rstb_p}
    {shi_r_p shi_ck_p shi_d_p shf_p shf_ck_p shf_rb_p}
    {shb_n}
    {rstb_n}
}
