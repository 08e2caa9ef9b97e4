* refbuf
.subckt refbuf ref_in ref clk78 vdd vss

* input coupling
* 0.49 pF, passes the reference with little loss into the biased input
xc_in ref_in in cap_cmim w=18u l=18u
* about 100 kohm, holds the first inverter at its switching point
xr_bias amp in vss rhigh w=0.5u l=34u b=0

* first inverter, self-biased
* 1:3 puts its switching point near mid-supply, so the duty cycle stays near 50%
xn_amp amp in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp_amp amp in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* second inverter
* drives the TDC start, the retime clock and the divider, about 25 fF
xn_out ref amp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp_out ref amp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* divide by two on the falling edge of ref
xinv_div ref_b ref vdd vss sg13g2_inv_1
xdiv count count_b ref_b count_b vdd vdd vss sg13g2_dfrbp_1
* drives the TDC, the comparator and the logic clock
xbuf_clk clk78 count_b vdd vss sg13g2_inv_2

* wire load estimate
cw_in in vss 1f
cw_amp amp vss 1f
cw_ref_b ref_b vss 1f
cw_count_b count_b vss 1f
.ends refbuf
