* =============================================================================
* dcpath_preamp_dr3.spice   preamp with Rc tied straight to vdd
* =============================================================================

* Copy of views/preamp/preamp.spice with the series switch xmpd removed and
* xrc_r1 taken to vdd, so Rc conducts into the vg1 clamp in power-down (DR3).

.subckt preamp vdd vss in out pd g0 g1 g2 g3 g4 g5
xcref y x vss vss sky130_fd_pr__nfet_01v8 w=64.000 l=0.5 nf=32
xcfol pc y x vss sky130_fd_pr__nfet_01v8 w=4.000 l=1 nf=2
xcpa y pc vdd vdd sky130_fd_pr__pfet_01v8 w=64.000 l=0.5 nf=32
xcpb pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=64.000 l=0.5 nf=32
xrref_r1 x rref_1 vss sky130_fd_pr__res_high_po w=0.35 l=94.525
xrref_r2 rref_1 rref_2 vss sky130_fd_pr__res_high_po w=0.35 l=94.525
xrref_r3 rref_2 vss vss sky130_fd_pr__res_high_po w=0.35 l=94.525
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xnbf nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=64.000 l=0.5 nf=32
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4.000 l=1 nf=2
xpbf pb nb vss vss sky130_fd_pr__nfet_01v8 w=4.000 l=1 nf=2
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=2 nf=4
xsup1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=20 nf=1
xsup2 su pd su1 vdd sky130_fd_pr__pfet_01v8 w=0.420 l=20 nf=1
xsuk su y vss vss sky130_fd_pr__nfet_01v8 w=4.000 l=1 nf=2
xsuc su pd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xsus pc su vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1 nf=1
xpdpc pc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xpdpb pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xpdx x pd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xpdy y pd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xpdnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xpdvg vg1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xpdpg pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xpdip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xpdin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xm1 nd vg1 in vss sky130_fd_pr__nfet_01v8 w=8.000 l=0.25 nf=4
xmb1 in nb vss vss sky130_fd_pr__nfet_01v8 w=56.000 l=1 nf=28
xm2 vg1 in vss vss sky130_fd_pr__nfet_01v8 w=40.000 l=0.5 nf=20
xmp2 vg1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=40.000 l=2 nf=20
xrc_r1 vdd rc_1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrc_r2 rc_1 vg1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmf vdd nd pg pg sky130_fd_pr__nfet_01v8 w=32.000 l=0.5 nf=16
xmfs pg nb vss vss sky130_fd_pr__nfet_01v8 w=10.000 l=1 nf=5
xcnd nd vdd sky130_fd_pr__cap_mim_m3_1 w=30.310 l=30.310
xmbl nd pb vdd vdd sky130_fd_pr__pfet_01v8 w=92.000 l=2 nf=46
xmd0 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd1 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd2 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd3 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd4 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd5 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd6 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd7 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd8 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd9 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd10 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd11 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd12 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd13 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd14 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmd15 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg0_0 out gl0 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xswn0 pg en0 gl0 vss sky130_fd_pr__nfet_01v8 w=2.000 l=0.15 nf=1
xswp0 pg enb0 gl0 vdd sky130_fd_pr__pfet_01v8 w=2.000 l=0.15 nf=1
xpu0 gl0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xnap0 enb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnbp0 enb0 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnan0 enb0 g0 ns0 vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xnbn0 ns0 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xivp0 en0 enb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xivn0 en0 enb0 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xmg1_0 out gl1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg1_1 out gl1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xswn1 pg en1 gl1 vss sky130_fd_pr__nfet_01v8 w=4.000 l=0.15 nf=2
xswp1 pg enb1 gl1 vdd sky130_fd_pr__pfet_01v8 w=4.000 l=0.15 nf=2
xpu1 gl1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xnap1 enb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnbp1 enb1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnan1 enb1 g1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xnbn1 ns1 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xivp1 en1 enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xivn1 en1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xmg2_0 out gl2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg2_1 out gl2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg2_2 out gl2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg2_3 out gl2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xswn2 pg en2 gl2 vss sky130_fd_pr__nfet_01v8 w=8.000 l=0.15 nf=4
xswp2 pg enb2 gl2 vdd sky130_fd_pr__pfet_01v8 w=8.000 l=0.15 nf=4
xpu2 gl2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xnap2 enb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnbp2 enb2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnan2 enb2 g2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xnbn2 ns2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xivp2 en2 enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xivn2 en2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xmg3_0 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_1 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_2 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_3 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_4 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_5 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_6 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg3_7 out gl3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xswn3 pg en3 gl3 vss sky130_fd_pr__nfet_01v8 w=16.000 l=0.15 nf=8
xswp3 pg enb3 gl3 vdd sky130_fd_pr__pfet_01v8 w=16.000 l=0.15 nf=8
xpu3 gl3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xnap3 enb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnbp3 enb3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnan3 enb3 g3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xnbn3 ns3 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xivp3 en3 enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xivn3 en3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xmg4_0 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_1 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_2 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_3 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_4 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_5 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_6 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_7 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_8 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_9 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_10 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_11 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_12 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_13 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_14 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg4_15 out gl4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xswn4 pg en4 gl4 vss sky130_fd_pr__nfet_01v8 w=32.000 l=0.15 nf=16
xswp4 pg enb4 gl4 vdd sky130_fd_pr__pfet_01v8 w=32.000 l=0.15 nf=16
xpu4 gl4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xnap4 enb4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnbp4 enb4 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnan4 enb4 g4 ns4 vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xnbn4 ns4 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xivp4 en4 enb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xivn4 en4 enb4 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xmg5_0 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_1 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_2 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_3 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_4 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_5 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_6 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_7 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_8 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_9 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_10 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_11 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_12 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_13 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_14 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_15 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_16 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_17 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_18 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_19 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_20 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_21 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_22 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_23 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_24 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_25 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_26 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_27 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_28 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_29 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_30 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xmg5_31 out gl5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.000 l=1.0 nf=4
xswn5 pg en5 gl5 vss sky130_fd_pr__nfet_01v8 w=64.000 l=0.15 nf=32
xswp5 pg enb5 gl5 vdd sky130_fd_pr__pfet_01v8 w=64.000 l=0.15 nf=32
xpu5 gl5 en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.15 nf=1
xnap5 enb5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnbp5 enb5 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xnan5 enb5 g5 ns5 vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xnbn5 ns5 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
xivp5 en5 enb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.840 l=0.15 nf=1
xivn5 en5 enb5 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.15 nf=1
.ends preamp
