* duty_det
.subckt duty_det in_p in_n det_p det_n vss

* low-pass filters
* 20 kohm and 0.5 pF, tau 10 ns
xr_p in_p det_p vss rppd w=0.5u l=38.2u b=0
xr_n in_n det_n vss rppd w=0.5u l=38.2u b=0
xc_p det_p vss cap_cmim w=18.2u l=18.2u
xc_n det_n vss cap_cmim w=18.2u l=18.2u

* wire loads
* wire load estimate
cw_det_p det_p vss 6f
* wire load estimate
cw_det_n det_n vss 6f
.ends duty_det
