# cells/knurl_rdff_1/knurl_rdff_1.dict.tcl: the sizing dict of knurl_rdff_1, the Razor
# flip-flop of drive 1 (architecture, sections 4 and 5; Das et al., JSSC 2006, Sec. III,
# Fig. 4). It is the one source of the circuit: knurl::cdl writes knurl_rdff_1.cdl from
# it and the layout script reads its sizes. Sizes in um; w is one finger's width.
#
# Devices are listed by function, in the painter's default reading order; each group is
# one coordinate of the optimiser. Why each is sized as it is:
#   clk     ckn = inv(CLK), ckp = inv(ckn); rstb = inv(RESTORE). Each clock inverter
#           drives about ten gates of the latches, the comparator and the detector.
#   master  the master latch (transparent while CLK is low) with the restore mux merged
#           into its input stage: m = !D, or m = sh (the shadow's !D) while RESTORE is
#           high; mb = inv(m); feedback tri-inverter enabled while CLK is high. The
#           three-high input stacks are wide; the clocked feedback is minimum size.
#   slave   tri-inverter from mb (transparent while CLK is high) onto the slave node s;
#           sb = inv(s); feedback tri-inverter enabled while CLK is low. sb also feeds
#           the comparator, so its trip point sets the comparator's ambiguous band.
#   qdrv    Q = inv(s), the drive-1 output: on-currents within 20% of the kit's inv_1
#           devices (nfet_01v8 0.65, pfet_01v8_hvt 1.0) at tt.
#   dly     the shadow's delayed clock: cd1 = inv(ckp), ckd = inv(cd1), so that the
#           shadow latch closes later than its own setup after CLK falls (design review,
#           finding 1). cd1's long-L pfet sets the delay of the slow capture (sh rising
#           through the three-pfet stack, which cd1 closes). ckd's nfet is short so that
#           ckd falls soon after cd1 rises: the nfet side then closes no later than it
#           must, which keeps the hold after CLK falls short.
#   shadow  the shadow latch (transparent while ckd is high and RESTORE is low): input
#           tri-inverter with the three-pfet stack D/cd1/RESTORE, shb = inv(sh), feedback
#           tri-inverter enabled while ckd is low or RESTORE is high.
#   comp    semidynamic XOR comparator on the error node en, evaluating while CLK is low
#           and cd1 is high (shadow closed): sbb = inv(sb); branches sbb.shb and sb.sh.
#           Minimum-size fast devices: it must beat the keeper at once on a real error.
#   pskew   ps = inv(s), p-skewed (high trip point): three wide pfet_01v8 fingers against
#           one minimum nfet_01v8. The skew is by threshold and width, not by a long L:
#           a long-L weak side is slow, and the time a skewed inverter takes in its weak
#           direction is the time for which a normal transition of s turns the whole
#           detector stack on.
#   nskew   ns = inv(s), n-skewed (low trip point): three nfet_01v8_lvt fingers against
#           one pfet_01v8_hvt of L 0.25 (the kit's ss model refuses pfet_01v8_hvt of
#           W 0.42 at L 0.5 and 0.6 in its parameter check, so no longer L was used).
#   det     nsb = inv(ns), with a low trip point so that nsb falls early as ns rises;
#           the metastability detector's stack ckp.ps.nsb on en, evaluating while CLK is
#           high. Its ckp device is a long-L nfet_01v8 that limits the stack's current:
#           every normal transition of s crosses the detection band, and a minimum-L
#           stack discharged en and latched a false ERROR on every falling s. The ps and
#           nsb devices are short lvt devices so that the band's edges stay sharp.
#   keeper  the weak long-L half-latch pfet that ERROR gates: weak enough that the
#           detector stack beats it across the detection band, strong enough to restore
#           the charge that a normal transition of s takes from en within the cycle.
#   errdrv  precharge of en (PRE_N low) and ERROR = inv(en), with a low trip point
#           (strong nfet, weak hvt pfet) so that the dip of en in a normal cycle stays
#           far above it.
#
# Nets: s and sh carry !D; the comparator conducts when they differ. Inner nets of the
# stacks: pa pb pm nm na nb (master input), mfp mfn (master feedback), slp sln (slave
# input), sfp sfn (slave feedback), sp1 sp2 sn1 sn2 (shadow input), fp fn (shadow
# feedback), c1 c2 c3 c4 (comparator), e1 e2 (detector).
set sizing {
    cell  knurl_rdff_1
    drive 1
    about {Razor flip-flop after Das et al. (JSSC 2006, Fig. 4): master-slave main
        flip-flop whose master RESTORE overwrites with the shadow's data, a shadow latch
        closing on a locally delayed falling clock edge, a semidynamic XOR comparator
        (negative phase) and a skewed-inverter metastability detector (positive phase)
        sharing the error node en, a precharge pfet (PRE_N low) and a weak half-latch
        keeper; ERROR = inv(en). These sizes are a hand sizing, checked at schematic level
        in ngspice (benches/rdff1_schematic_tt.sp); they are the starting point that
        tuning must later beat.}
    ports  {D CLK RESTORE PRE_N Q ERROR VPWR VGND VPB VNB}
    probes {s sh en ckd}
    devices {
        ckn_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group clk
            d ckn  g CLK  s VPWR  b VPB
        }
        ckn_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group clk
            d ckn  g CLK  s VGND  b VNB
        }
        ckp_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group clk
            d ckp  g ckn  s VPWR  b VPB
        }
        ckp_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group clk
            d ckp  g ckn  s VGND  b VNB
        }
        rstb_p {
            type pfet_01v8  role main  w 0.64  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group clk
            d rstb  g RESTORE  s VPWR  b VPB
        }
        rstb_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group clk
            d rstb  g RESTORE  s VGND  b VNB
        }

        mux_d_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d pa  g D  s VPWR  b VPB
        }
        mux_r_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d pm  g RESTORE  s pa  b VPB
        }
        mux_sh_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d pb  g shb  s VPWR  b VPB
        }
        mux_rb_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d pm  g rstb  s pb  b VPB
        }
        mi_ck_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d m  g ckp  s pm  b VPB
        }
        mi_ck_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d m  g ckn  s nm  b VNB
        }
        mux_rb_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d nm  g rstb  s na  b VNB
        }
        mux_d_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d na  g D  s VGND  b VNB
        }
        mux_r_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d nm  g RESTORE  s nb  b VNB
        }
        mux_sh_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d nb  g shb  s VGND  b VNB
        }
        mb_p {
            type pfet_01v8  role main  w 0.64  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d mb  g m  s VPWR  b VPB
        }
        mb_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d mb  g m  s VGND  b VNB
        }
        mfb_p {
            type pfet_01v8  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d mfp  g mb  s VPWR  b VPB
        }
        mfb_ck_p {
            type pfet_01v8  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group master
            d m  g ckn  s mfp  b VPB
        }
        mfb_ck_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d m  g ckp  s mfn  b VNB
        }
        mfb_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group master
            d mfn  g mb  s VGND  b VNB
        }

        sl_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group slave
            d slp  g mb  s VPWR  b VPB
        }
        sl_ck_p {
            type pfet_01v8  role main  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group slave
            d s  g ckn  s slp  b VPB
        }
        sl_ck_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group slave
            d s  g ckp  s sln  b VNB
        }
        sl_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group slave
            d sln  g mb  s VGND  b VNB
        }
        sb_p {
            type pfet_01v8  role main  w 0.64  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group slave
            d sb  g s  s VPWR  b VPB
        }
        sb_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group slave
            d sb  g s  s VGND  b VNB
        }
        sfb_p {
            type pfet_01v8  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group slave
            d sfp  g sb  s VPWR  b VPB
        }
        sfb_ck_p {
            type pfet_01v8  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group slave
            d s  g ckp  s sfp  b VPB
        }
        sfb_ck_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group slave
            d s  g ckn  s sfn  b VNB
        }
        sfb_n {
            type nfet_01v8_lvt  role main  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group slave
            d sfn  g sb  s VGND  b VNB
        }

        q_p {
            type pfet_01v8  role main  w 0.865  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group qdrv
            d Q  g s  s VPWR  b VPB
        }
        q_n {
            type nfet_01v8_lvt  role main  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group qdrv
            d Q  g s  s VGND  b VNB
        }

        cd1_p {
            type pfet_01v8  role shadow  w 0.42  l 0.8  nf 1
            bounds {w {0.42 0.865}}  group dly
            d cd1  g ckp  s VPWR  b VPB
        }
        cd1_n {
            type nfet_01v8  role shadow  w 0.42  l 0.8  nf 1
            bounds {w {0.42 0.51}}  group dly
            d cd1  g ckp  s VGND  b VNB
        }
        ckd_p {
            type pfet_01v8  role shadow  w 0.42  l 0.8  nf 1
            bounds {w {0.42 0.865}}  group dly
            d ckd  g cd1  s VPWR  b VPB
        }
        ckd_n {
            type nfet_01v8  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group dly
            d ckd  g cd1  s VGND  b VNB
        }

        shi_d_p {
            type pfet_01v8  role shadow  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d sp1  g D  s VPWR  b VPB
        }
        shi_ck_p {
            type pfet_01v8  role shadow  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d sp2  g cd1  s sp1  b VPB
        }
        shi_r_p {
            type pfet_01v8  role shadow  w 0.84  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d sh  g RESTORE  s sp2  b VPB
        }
        shi_ck_n {
            type nfet_01v8_lvt  role shadow  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d sh  g ckd  s sn1  b VNB
        }
        shi_rb_n {
            type nfet_01v8_lvt  role shadow  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d sn1  g rstb  s sn2  b VNB
        }
        shi_d_n {
            type nfet_01v8_lvt  role shadow  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d sn2  g D  s VGND  b VNB
        }
        shb_p {
            type pfet_01v8  role shadow  w 0.64  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d shb  g sh  s VPWR  b VPB
        }
        shb_n {
            type nfet_01v8_lvt  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d shb  g sh  s VGND  b VNB
        }
        shf_p {
            type pfet_01v8  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d fp  g shb  s VPWR  b VPB
        }
        shf_ck_p {
            type pfet_01v8  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d sh  g ckd  s fp  b VPB
        }
        shf_rb_p {
            type pfet_01v8  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group shadow
            d sh  g rstb  s fp  b VPB
        }
        shf_ck_n {
            type nfet_01v8_lvt  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d sh  g cd1  s fn  b VNB
        }
        shf_r_n {
            type nfet_01v8_lvt  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d sh  g RESTORE  s fn  b VNB
        }
        shf_n {
            type nfet_01v8_lvt  role shadow  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group shadow
            d fn  g shb  s VGND  b VNB
        }

        sbb_p {
            type pfet_01v8  role detector  w 0.64  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group comp
            d sbb  g sb  s VPWR  b VPB
        }
        sbb_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d sbb  g sb  s VGND  b VNB
        }
        cmp_ck_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d en  g ckn  s c1  b VNB
        }
        cmp_cd_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d c1  g cd1  s c2  b VNB
        }
        cmp_sbb_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d c2  g sbb  s c3  b VNB
        }
        cmp_shb_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d c3  g shb  s VGND  b VNB
        }
        cmp_sb_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d c2  g sb  s c4  b VNB
        }
        cmp_sh_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group comp
            d c4  g sh  s VGND  b VNB
        }

        ps_p {
            type pfet_01v8  role detector  w 0.865  l 0.15  nf 3
            bounds {w {0.42 0.865}}  group pskew
            d ps  g s  s VPWR  b VPB
        }
        ps_n {
            type nfet_01v8  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group pskew
            d ps  g s  s VGND  b VNB
        }
        ns_p {
            type pfet_01v8_hvt  role detector  w 0.42  l 0.25  nf 1
            bounds {w {0.42 0.865}}  group nskew
            d ns  g s  s VPWR  b VPB
        }
        ns_n {
            type nfet_01v8_lvt  role detector  w 0.51  l 0.15  nf 3
            bounds {w {0.42 0.51}}  group nskew
            d ns  g s  s VGND  b VNB
        }
        nsb_p {
            type pfet_01v8_hvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group det
            d nsb  g ns  s VPWR  b VPB
        }
        nsb_n {
            type nfet_01v8_lvt  role detector  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group det
            d nsb  g ns  s VGND  b VNB
        }
        det_ck_n {
            type nfet_01v8  role detector  w 0.42  l 2.0  nf 1
            bounds {w {0.42 0.51}}  group det
            d en  g ckp  s e1  b VNB
        }
        det_ps_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group det
            d e1  g ps  s e2  b VNB
        }
        det_nsb_n {
            type nfet_01v8_lvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group det
            d e2  g nsb  s VGND  b VNB
        }

        kp_p {
            type pfet_01v8_hvt  role keeper  w 0.42  l 1.0  nf 1
            bounds {w {0.42 0.865}}  group keeper
            d en  g ERROR  s VPWR  b VPB
        }

        pre_p {
            type pfet_01v8  role detector  w 0.64  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group errdrv
            d en  g PRE_N  s VPWR  b VPB
        }
        err_p {
            type pfet_01v8_hvt  role detector  w 0.42  l 0.15  nf 1
            bounds {w {0.42 0.865}}  group errdrv
            d ERROR  g en  s VPWR  b VPB
        }
        err_n {
            type nfet_01v8_lvt  role detector  w 0.51  l 0.15  nf 1
            bounds {w {0.42 0.51}}  group errdrv
            d ERROR  g en  s VGND  b VNB
        }
    }
}
