* track-and-hold, all 20 preamps, folder 0 and comparator loads, for the folder settling bench;
* the bench adds the supply, the clock, the input, the trim code and the analysis, and its
* aperture run takes the front section alone

.lib front
vrt vrt 0 1.05
vrb vrb 0 0.55
rclk clk_source clk 50
rinp inp_source vinp 50
rinn inn_source vinn 50

xladder vrt vrb t_m8 t_m4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 vdd 0 reference_ladder
xbias t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd 0 bias

xclock clk ready track bottom strobe dclk vdd 0 clock_generator
xth vinp vinn hp hn track bottom vdd 0 track_hold

* all 20 preamps load the hold capacitors; folder 0 takes five of them, which also carry the
* coarse pair's dummy load as in the top level, and the others carry their fold pair's load
xpre_t_m8 hp hn t_m8 t72 ap_t_m8 an_t_m8 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t_m8 ap_t_m8 0 cparasitic c=25f
xcl_n_t_m8 an_t_m8 0 cparasitic c=25f
xpre_t_m4 hp hn t_m4 t68 ap_t_m4 an_t_m4 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t_m4 ap_t_m4 0 cparasitic c=25f
xcl_n_t_m4 an_t_m4 0 cparasitic c=25f
xpre_t0 hp hn t0 t64 ap_t0 an_t0 vbn_pre vbp_pre vdd 0 preamp
xcd_p_t0 ap_t0 0 cparasitic c=20f
xcd_n_t0 an_t0 0 cparasitic c=20f
xpre_t4 hp hn t4 t60 ap_t4 an_t4 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t4 ap_t4 0 cparasitic c=25f
xcl_n_t4 an_t4 0 cparasitic c=25f
xpre_t8 hp hn t8 t56 ap_t8 an_t8 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t8 ap_t8 0 cparasitic c=25f
xcl_n_t8 an_t8 0 cparasitic c=25f
xpre_t12 hp hn t12 t52 ap_t12 an_t12 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t12 ap_t12 0 cparasitic c=25f
xcl_n_t12 an_t12 0 cparasitic c=25f
xpre_t16 hp hn t16 t48 ap_t16 an_t16 vbn_pre vbp_pre vdd 0 preamp
xcd_p_t16 ap_t16 0 cparasitic c=20f
xcd_n_t16 an_t16 0 cparasitic c=20f
xpre_t20 hp hn t20 t44 ap_t20 an_t20 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t20 ap_t20 0 cparasitic c=25f
xcl_n_t20 an_t20 0 cparasitic c=25f
xpre_t24 hp hn t24 t40 ap_t24 an_t24 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t24 ap_t24 0 cparasitic c=25f
xcl_n_t24 an_t24 0 cparasitic c=25f
xpre_t28 hp hn t28 t36 ap_t28 an_t28 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t28 ap_t28 0 cparasitic c=25f
xcl_n_t28 an_t28 0 cparasitic c=25f
xpre_t32 hp hn t32 t32 ap_t32 an_t32 vbn_pre vbp_pre vdd 0 preamp
xcd_p_t32 ap_t32 0 cparasitic c=20f
xcd_n_t32 an_t32 0 cparasitic c=20f
xpre_t36 hp hn t36 t28 ap_t36 an_t36 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t36 ap_t36 0 cparasitic c=25f
xcl_n_t36 an_t36 0 cparasitic c=25f
xpre_t40 hp hn t40 t24 ap_t40 an_t40 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t40 ap_t40 0 cparasitic c=25f
xcl_n_t40 an_t40 0 cparasitic c=25f
xpre_t44 hp hn t44 t20 ap_t44 an_t44 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t44 ap_t44 0 cparasitic c=25f
xcl_n_t44 an_t44 0 cparasitic c=25f
xpre_t48 hp hn t48 t16 ap_t48 an_t48 vbn_pre vbp_pre vdd 0 preamp
xcd_p_t48 ap_t48 0 cparasitic c=20f
xcd_n_t48 an_t48 0 cparasitic c=20f
xpre_t52 hp hn t52 t12 ap_t52 an_t52 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t52 ap_t52 0 cparasitic c=25f
xcl_n_t52 an_t52 0 cparasitic c=25f
xpre_t56 hp hn t56 t8 ap_t56 an_t56 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t56 ap_t56 0 cparasitic c=25f
xcl_n_t56 an_t56 0 cparasitic c=25f
xpre_t60 hp hn t60 t4 ap_t60 an_t60 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t60 ap_t60 0 cparasitic c=25f
xcl_n_t60 an_t60 0 cparasitic c=25f
xpre_t64 hp hn t64 t0 ap_t64 an_t64 vbn_pre vbp_pre vdd 0 preamp
xcd_p_t64 ap_t64 0 cparasitic c=20f
xcd_n_t64 an_t64 0 cparasitic c=20f
xpre_t68 hp hn t68 t_m4 ap_t68 an_t68 vbn_pre vbp_pre vdd 0 preamp
xcl_p_t68 ap_t68 0 cparasitic c=25f
xcl_n_t68 an_t68 0 cparasitic c=25f
.endl front

.lib folder
xfold ap_t0 an_t0 ap_t16 an_t16 ap_t32 an_t32 ap_t48 an_t48 ap_t64 an_t64 vbn_tail vbp_sum vbp_cg
+ own4p own4n own3p own3n own2p own2n own1p own1n prev1p prev1n prev2p prev2n prev3p prev3n vdd 0 folder

* each output's run to its comparator, its share of the fine signal's wire
xcw_own4p own4p 0 cparasitic c=20f
xcw_own4n own4n 0 cparasitic c=20f
xcw_own3p own3p 0 cparasitic c=20f
xcw_own3n own3n 0 cparasitic c=20f
xcw_own2p own2p 0 cparasitic c=20f
xcw_own2n own2n 0 cparasitic c=20f
xcw_own1p own1p 0 cparasitic c=20f
xcw_own1n own1n 0 cparasitic c=20f
xcw_prev1p prev1p 0 cparasitic c=20f
xcw_prev1n prev1n 0 cparasitic c=20f
xcw_prev2p prev2p 0 cparasitic c=20f
xcw_prev2n prev2n 0 cparasitic c=20f
xcw_prev3p prev3p 0 cparasitic c=20f
xcw_prev3n prev3n 0 cparasitic c=20f

* each output into a comparator, through an ammeter
vsense_own4p cmp_own4p own4p 0
vsense_own4n cmp_own4n own4n 0
xcmp_own4 cmp_own4p cmp_own4n strobe vbn_cmp out_own4 outb_own4 vdd 0 comparator
vsense_own3p cmp_own3p own3p 0
vsense_own3n cmp_own3n own3n 0
xcmp_own3 cmp_own3p cmp_own3n strobe vbn_cmp out_own3 outb_own3 vdd 0 comparator
vsense_own2p cmp_own2p own2p 0
vsense_own2n cmp_own2n own2n 0
xcmp_own2 cmp_own2p cmp_own2n strobe vbn_cmp out_own2 outb_own2 vdd 0 comparator
vsense_own1p cmp_own1p own1p 0
vsense_own1n cmp_own1n own1n 0
xcmp_own1 cmp_own1p cmp_own1n strobe vbn_cmp out_own1 outb_own1 vdd 0 comparator
vsense_prev1p cmp_prev1p prev1p 0
vsense_prev1n cmp_prev1n prev1n 0
xcmp_prev1 cmp_prev1p cmp_prev1n strobe vbn_cmp out_prev1 outb_prev1 vdd 0 comparator
vsense_prev2p cmp_prev2p prev2p 0
vsense_prev2n cmp_prev2n prev2n 0
xcmp_prev2 cmp_prev2p cmp_prev2n strobe vbn_cmp out_prev2 outb_prev2 vdd 0 comparator
vsense_prev3p cmp_prev3p prev3p 0
vsense_prev3n cmp_prev3n prev3n 0
xcmp_prev3 cmp_prev3p cmp_prev3n strobe vbn_cmp out_prev3 outb_prev3 vdd 0 comparator
.endl folder
