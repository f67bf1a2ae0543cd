* res1 instance xres1 held in P1, outputs u1p and u1n, inputs inp and inn

* virtual grounds, CMFB, idle Ci of path B, bootstraps of the on switches
xh1vp xres1.vgp u1n u1p vcmi hold_vg
xh1vn xres1.vgn u1p u1n vcmi hold_vg
xh1c xres1.cmc u1p u1n vcm xres1.xota.vb xres1.xota_vb hold_cmc
xh1il xres1.xpb.cipl xres1.xpb_cipl vcmi hold
xh1ir xres1.xpb.cipr xres1.xpb_cipr vcm hold
xh1jl xres1.xpb.cinl xres1.xpb_cinl vcmi hold
xh1jr xres1.xpb.cinr xres1.xpb_cinr vcm hold
xh1b7 u1p vdda xres1.xpa.xs7.top xres1.xpa.xs7.bot xres1.xpa_xs7_top xres1.xpa_xs7_bot hold_boot
xh1b9 u1n vdda xres1.xpa.xs9.top xres1.xpa.xs9.bot xres1.xpa_xs9_top xres1.xpa_xs9_bot hold_boot
xh1b0 inp vdda xres1.xpb.xs0.top xres1.xpb.xs0.bot xres1.xpb_xs0_top xres1.xpb_xs0_bot hold_boot
xh1b1 inn vdda xres1.xpb.xs1.top xres1.xpb.xs1.bot xres1.xpb_xs1_top xres1.xpb_xs1_bot hold_boot

* gates of the on bootstrapped switches, not held, so that the check reads them
xg1 xres1.xpa.xs7.gate xres1.xpa_xs7_gate g1 gate_sense
xg2 xres1.xpa.xs9.gate xres1.xpa_xs9_gate g2 gate_sense
xg3 xres1.xpb.xs0.gate xres1.xpb_xs0_gate g3 gate_sense
xg4 xres1.xpb.xs1.gate xres1.xpb_xs1_gate g4 gate_sense
