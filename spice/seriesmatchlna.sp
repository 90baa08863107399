* seriesmatchlna top
.include spice/coil.sp
.include build/lna_routes.sp

.subckt seriesmatchlna inp inn outp outn vdd vss trim0 trim1
* close both reference sense loops
xcore inp inn outp outn vdd vss trim0 trim1 vb1s vb1s vb2s vb2s seriesmatchlna_open
.ends seriesmatchlna

* The sense routes end on their own pins here, so the loop bench can break
* each reference loop where the sense route meets lna_bias.
.subckt seriesmatchlna_open inp inn outp outn vdd vss trim0 trim1
+ vb1s_route vb1s_bias vb2s_route vb2s_bias

* leaves
xs1 s1_rfp s1_rfn s1_lbp s1_lbn s1_q1p1_c s1_q1p1_b s1_q1p1_e s1_q1p2_c
+ s1_q1p2_b s1_q1p2_e s1_q1p3_c s1_q1p3_b s1_q1p3_e s1_q1p4_c s1_q1p4_b
+ s1_q1p4_e s1_q1n1_c s1_q1n1_b s1_q1n1_e s1_q1n2_c s1_q1n2_b s1_q1n2_e
+ s1_q1n3_c s1_q1n3_b s1_q1n3_e s1_q1n4_c s1_q1n4_b s1_q1n4_e s1_q2p_c s1_q2p_b
+ s1_q2p_e s1_q2n_c s1_q2n_b s1_q2n_e s1_rb1p s1_rb1n s1_casb s1_vb1 s1_vcas
+ s1_vtank s1_vdd vss lna_stage1
xs2 s2_inp s2_inn s2_b3p s2_b3n s2_q3p1_c s2_q3p1_b s2_q3p1_e s2_q3p2_c
+ s2_q3p2_b s2_q3p2_e s2_q3p3_c s2_q3p3_b s2_q3p3_e s2_q3p4_c s2_q3p4_b
+ s2_q3p4_e s2_q3p5_c s2_q3p5_b s2_q3p5_e s2_q3n1_c s2_q3n1_b s2_q3n1_e
+ s2_q3n2_c s2_q3n2_b s2_q3n2_e s2_q3n3_c s2_q3n3_b s2_q3n3_e s2_q3n4_c
+ s2_q3n4_b s2_q3n4_e s2_q3n5_c s2_q3n5_b s2_q3n5_e s2_q4p_c s2_q4p_b s2_q4p_e
+ s2_q4n_c s2_q4n_b s2_q4n_e s2_rb2p s2_rb2n s2_rq2p s2_rq2n s2_casb s2_csp
+ s2_csn s2_coutp s2_coutn s2_outp s2_outn s2_vb2 s2_vcas s2_vtank s2_vdd vss
+ lna_stage2
xbias b_vdd vss b_trim0 b_trim1 b_vcas b_vb1 vb1s_bias b_vb2 vb2s_bias lna_bias


* coils at the core edge, each its target less its routes
xlbp lbp_a lbp_b vss coil l=140p $ series base coil, tunes out the Q1 input capacitance with the Le line; set between the noise figure at slow_hot and Sdd11 at fast_cold
xlbn lbn_a lbn_b vss coil l=140p $ as xlbp
xlc1p lc1p_a lc1p_b vss coil l=16p $ small, so the wide Metal3 interstage route's fixed capacitance can carry most of the tank; puts the slow_hot and fast_cold peaks near 59.3 and 62.2 GHz
xlc1n lc1n_a lc1n_b vss coil l=16p $ as xlc1p
xlc2p lc2p_a lc2p_b vss coil l=50p $ shunt arm of the output match, tunes out the Q4 collector capacitance; sets Sdd22 near -11.9 dB at both fast_cold and slow_hot
xlc2n lc2n_a lc2n_b vss coil l=50p $ as xlc2p

* routes, stage-1 side of the cut
xr1 inp s1_rfp inn s1_rfn s1_lbp lbp_a s1_lbn lbn_a lbp_b s1_q1p3_b lbn_b
+ s1_q1n1_b s1_q1p1_b s1_q1p4_b s1_q1p2_b s1_q1p1_e s1_q1p3_e s1_q1p4_e
+ s1_q1p2_e s1_q1p1_c s1_q1p3_c s1_q1p4_c s1_q1p2_c s1_q1n3_b s1_q1n2_b
+ s1_q1n4_b s1_q1n3_e s1_q1n1_e s1_q1n2_e s1_q1n4_e s1_q1n3_c s1_q1n1_c
+ s1_q1n2_c s1_q1n4_c s1_rb1p s1_rb1n s1_q2p_e s1_q2n_e s1_q2p_b s1_casb
+ s1_q2n_b s1_q2p_c lc1p_a s1_q2n_c lc1n_a lc1p_b s1_vtank lc1n_b s2_inp s2_inn
+ vdd s1_vdd b_vdd b_vb1 s1_vb1 vb1s_route b_vcas s1_vcas trim0 b_trim0 trim1
+ b_trim1 vss lna_routes_s1

* routes, stage-2 side of the cut
xr2 s2_b3p s2_q3p2_b s2_b3n s2_q3n4_b s2_q3p1_b s2_q3p4_b s2_q3p5_b s2_q3p3_b
+ s2_q3p1_e s2_q3p4_e s2_q3p2_e s2_q3p5_e s2_q3p3_e s2_q3p1_c s2_q3p4_c
+ s2_q3p2_c s2_q3p5_c s2_q3p3_c s2_q3n3_b s2_q3n1_b s2_q3n2_b s2_q3n5_b
+ s2_q3n3_e s2_q3n1_e s2_q3n4_e s2_q3n2_e s2_q3n5_e s2_q3n3_c s2_q3n1_c
+ s2_q3n4_c s2_q3n2_c s2_q3n5_c s2_rb2p s2_rb2n s2_q4p_e s2_q4n_e s2_q4p_b
+ s2_casb s2_q4n_b s2_q4p_c lc2p_a s2_q4n_c lc2n_a lc2p_b s2_vtank lc2n_b
+ s2_rq2p s2_rq2n s2_csp s2_csn s2_coutp s2_coutn s2_outp outp s2_outn outn vdd
+ s2_vdd b_vb2 s2_vb2 vb2s_route b_vcas s2_vcas vss lna_routes_s2
.ends seriesmatchlna_open
