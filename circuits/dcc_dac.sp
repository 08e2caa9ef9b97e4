* dcc_dac
.subckt dcc_dac code5 code4 code3 code2 code1 code0 iref trim_p trim_n vcc vdd vss

* code inputs
xinv5a code5_b code5 vdd vss sg13g2_inv_1
xinv5b code5_t code5_b vdd vss sg13g2_inv_1
xinv4a code4_b code4 vdd vss sg13g2_inv_1
xinv4b code4_t code4_b vdd vss sg13g2_inv_1
xinv3a code3_b code3 vdd vss sg13g2_inv_1
xinv3b code3_t code3_b vdd vss sg13g2_inv_1
xinv2a code2_b code2 vdd vss sg13g2_inv_1
xinv2b code2_t code2_b vdd vss sg13g2_inv_1
xinv1a code1_b code1 vdd vss sg13g2_inv_1
xinv1b code1_t code1_b vdd vss sg13g2_inv_1
xinv0a code0_b code0 vdd vss sg13g2_inv_1
xinv0b code0_t code0_b vdd vss sg13g2_inv_1

* reference mirror
* 3 kohm lifts the iref node into the bias block's output range
xr_lift iref ref_gate vss rppd w=0.5u l=5.5u b=0
* 80 units take iref, so a unit carries 1.25 uA
xm_ref ref_gate ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=80 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* binary current cells
* long units for matching at 1.25 uA
xm_cell5 src5 ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_cell4 src4 ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_cell3 src3 ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_cell2 src2 ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_cell1 src1 ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_cell0 src0 ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* half-step cell
* one unit always on trim_n puts zero trim at code 32
xm_half fold_n ref_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* steering switches
* a set bit steers its cell to trim_p
xm_sp5 fold_p code5_t src5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_sn5 fold_n code5_b src5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_sp4 fold_p code4_t src4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_sn4 fold_n code4_b src4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_sp3 fold_p code3_t src3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sn3 fold_n code3_b src3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sp2 fold_p code2_t src2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sn2 fold_n code2_b src2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sp1 fold_p code1_t src1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sn1 fold_n code1_b src1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sp0 fold_p code0_t src0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_sn0 fold_n code0_b src0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output cascodes
* The trim nodes reach 1.46 V at the fast corner. Thick-oxide cascodes with
* their gates at vdd hold the switch drains at 0.3 to 0.5 V, so no thin-oxide gate
* sees more than vdd.
xm_casc_p trim_p vdd fold_p vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
xm_casc_n trim_n vdd fold_n vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* wire loads
* wire load estimate
cw_trim_p trim_p vss 8f
* wire load estimate
cw_trim_n trim_n vss 8f
* wire load estimate
cw_iref iref vss 5f
* wire load estimate
cw_ref_gate ref_gate vss 10f
.ends dcc_dac
