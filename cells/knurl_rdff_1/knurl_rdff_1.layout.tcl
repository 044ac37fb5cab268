# cells/knurl_rdff_1/knurl_rdff_1.layout.tcl: the stack order of knurl_rdff_1 for the
# painter (knurl/paint.tcl). Each stack is a chain of series devices that share
# diffusion, drawn left to right; the painter cuts a stack where the device type changes
# and routes every net on the rows of met1, met2 and met3. Sizes come from the dict.
#
# The order keeps the long nets (ckp, ckn, cd1, sh, shb, s, en) short: it came from a
# throwaway search over the orders of these 30 stacks that minimised the most segments
# crossing any x (10), and was kept as it came. A first layout is clean, not compact.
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
